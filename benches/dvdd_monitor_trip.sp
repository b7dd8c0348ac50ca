DVDD monitor trip on a slow DVDD ramp
* AVDD rises over 1 us with DVDD at 0. DVDD then ramps to its level from
* 10 us to 110 us while the sequencer holds the enables low, so the enable
* shifter sees its input at 0 through 1 kOhm and its clear from hold.

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vshift avdd_shift 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u 0 110u {dvdd})

* MONITOR AND ENABLE SHIFTER
Xmonitor dvdd hold dvdd_ok avdd 0 dvdd_monitor
Rdrive in 0 1k
Xenable in en enb hold dvdd avdd_shift 0 level_shifter
Cen en 0 2p
Cenb enb 0 2p
Cok dvdd_ok 0 20f

.options method=gear reltol=1e-4
.control
save v(avdd) v(dvdd) v(hold) v(dvdd_ok) v(en) i(vavdd) i(vshift)
tran 5n 160u 0 50n
let avdd_end = v(avdd)[length(v(avdd)) - 1]
let half_avdd = avdd_end / 2
meas tran t_hold when v(hold)=half_avdd fall=1 from=10u
meas tran trip_dvdd_v find v(dvdd) at=t_hold
meas tran t_ok when v(dvdd_ok)=0.3 rise=1 from=10u
meas tran ok_dvdd_v find v(dvdd) at=t_ok
meas tran en_max max v(en) from=2u to=160u

* edges after power-up, one each for a clean trip
let points = length(v(hold))
let ramp = time gt 5u
let hold_high = v(hold) gt half_avdd
let ok_high = v(dvdd_ok) gt 0.3
let hold_steps = ramp[1,points - 1] * abs(hold_high[1,points - 1] - hold_high[0,points - 2])
let ok_steps = ramp[1,points - 1] * abs(ok_high[1,points - 1] - ok_high[0,points - 2])
let hold_edges = mean(hold_steps) * length(hold_steps)
let ok_edges = mean(ok_steps) * length(ok_steps)

* idle current of the monitor and of one shifter
meas tran i_absent avg i(vavdd) from=5u to=10u
meas tran i_up avg i(vavdd) from=130u to=160u
meas tran i_shift_absent avg i(vshift) from=5u to=10u
meas tran i_shift_up avg i(vshift) from=130u to=160u
let iavdd_absent_na = -1e9 * i_absent
let iavdd_up_na = -1e9 * i_up
let ishift_absent_na = -1e9 * i_shift_absent
let ishift_up_na = -1e9 * i_shift_up
let enable_max_v = en_max
echo "trip_dvdd_v = $&trip_dvdd_v"
echo "ok_dvdd_v = $&ok_dvdd_v"
echo "hold_edges = $&hold_edges"
echo "ok_edges = $&ok_edges"
echo "enable_max_v = $&enable_max_v"
echo "iavdd_absent_na = $&iavdd_absent_na"
echo "iavdd_up_na = $&iavdd_up_na"
echo "ishift_absent_na = $&ishift_absent_na"
echo "ishift_up_na = $&ishift_up_na"
.endc
.end
