DVDD monitor under supply sequences
* Five monitors, each on its own AVDD source; the last two also drive an
* enable shifter (input low through 1 kOhm, clear from hold, 2 pF loads):
*   fast, AVDD rises over 1 us with DVDD at 0
*   slow, AVDD rises over 10 us with DVDD at 0
*   first, DVDD up before AVDD rises over 1 us
*   collapse, both up and the enable set, then DVDD falls to 0 over 1 us at 20 us
*   drift, both up and the enable set, then DVDD falls to 0 over 100 us at 20 us

* AVDD FAST
Vavdd_fast avdd_fast 0 pwl(0 0 1u {vdd})
Xfast 0 hold_fast ok_fast avdd_fast 0 dvdd_monitor

* AVDD SLOW
Vavdd_slow avdd_slow 0 pwl(0 0 10u {vdd})
Xslow 0 hold_slow ok_slow avdd_slow 0 dvdd_monitor

* DVDD FIRST
Vdvdd_first dvdd_first 0 pwl(0 0 1u {dvdd})
Vavdd_first avdd_first 0 pwl(0 0 2u 0 3u {vdd})
Xfirst dvdd_first hold_first ok_first avdd_first 0 dvdd_monitor

* DVDD COLLAPSE
Vavdd_collapse avdd_collapse 0 pwl(0 0 1u {vdd})
Vdvdd_collapse dvdd_collapse 0 pwl(0 {dvdd} 20u {dvdd} 21u 0)
Vshift_collapse avdd_shift_collapse 0 pwl(0 0 1u {vdd})
Vdrive_collapse drive_collapse 0 pwl(0 0 4u 0 4.001u {dvdd} 20u {dvdd} 21u 0)
Rdrive_collapse drive_collapse in_collapse 1k
Xcollapse dvdd_collapse hold_collapse ok_collapse avdd_collapse 0 dvdd_monitor
Xen_collapse in_collapse en_collapse enb_collapse hold_collapse dvdd_collapse avdd_shift_collapse 0 level_shifter
Cen_collapse en_collapse 0 2p
Cenb_collapse enb_collapse 0 2p

* DVDD DRIFT
Vavdd_drift avdd_drift 0 pwl(0 0 1u {vdd})
Vdvdd_drift dvdd_drift 0 pwl(0 {dvdd} 20u {dvdd} 120u 0)
Vshift_drift avdd_shift_drift 0 pwl(0 0 1u {vdd})
Vdrive_drift drive_drift 0 pwl(0 0 4u 0 4.001u {dvdd} 20u {dvdd} 120u 0)
Rdrive_drift drive_drift in_drift 1k
Xdrift dvdd_drift hold_drift ok_drift avdd_drift 0 dvdd_monitor
Xen_drift in_drift en_drift enb_drift hold_drift dvdd_drift avdd_shift_drift 0 level_shifter
Cen_drift en_drift 0 2p
Cenb_drift enb_drift 0 2p

.options method=gear reltol=1e-4
.control
save v(avdd_fast) v(avdd_slow) v(avdd_first) v(avdd_collapse) v(dvdd_collapse) v(dvdd_drift)
+ v(hold_fast) v(hold_slow) v(hold_first) v(hold_collapse) v(hold_drift)
+ v(ok_fast) v(ok_slow) v(ok_first) v(ok_collapse) v(ok_drift) v(en_collapse) v(en_drift)
+ i(vavdd_collapse) i(vavdd_drift) i(vavdd_slow) i(vavdd_first)
tran 5n 150u 0 50n
let avdd_end = v(avdd_fast)[length(v(avdd_fast)) - 1]
let half_avdd = avdd_end / 2
let dvdd_start = v(dvdd_collapse)[0]
let half_dvdd = dvdd_start / 2

* hold against AVDD while it rises with DVDD at 0
let lag_fast = v(avdd_fast) - v(hold_fast)
let lag_slow = v(avdd_slow) - v(hold_slow)
meas tran lag_fast_max max lag_fast from=0 to=20u
meas tran lag_slow_max max lag_slow from=0 to=20u
meas tran hold_fast_min min v(hold_fast) from=1u to=20u
meas tran hold_slow_min min v(hold_slow) from=10u to=20u
meas tran ok_fast_max max v(ok_fast) from=0 to=20u
meas tran ok_slow_max max v(ok_slow) from=0 to=20u

* DVDD first
meas tran hold_first_max max v(hold_first) from=6u to=20u
meas tran ok_first_min min v(ok_first) from=6u to=20u
meas tran t_ok_first when v(ok_first)=half_dvdd rise=1
meas tran ok_no_avdd_max max v(ok_first) from=1u to=2u

* collapse and drift
meas tran t_dvdd_fall when v(dvdd_collapse)=half_dvdd fall=1
meas tran t_hold_collapse when v(hold_collapse)=half_avdd rise=1 from=20u
meas tran t_en_collapse when v(en_collapse)=half_avdd fall=1 from=20u
meas tran t_hold_drift when v(hold_drift)=half_avdd rise=1 from=20u
meas tran dvdd_hold_drift find v(dvdd_drift) at=t_hold_drift
meas tran t_en_drift when v(en_drift)=half_avdd fall=1 from=20u
meas tran en_collapse_before min v(en_collapse) from=5u to=20u
meas tran ok_collapse_after max v(ok_collapse) from=22u to=150u

* idle current of the monitor alone
meas tran i_up avg i(vavdd_collapse) from=10u to=20u
meas tran i_absent avg i(vavdd_collapse) from=60u to=150u
meas tran i_slow avg i(vavdd_slow) from=30u to=150u

* the mirror carries a decaying tail after AVDD rises with DVDD up
meas tran i_first_early avg i(vavdd_first) from=10u to=20u
meas tran i_first_late avg i(vavdd_first) from=100u to=150u

let hold_lag_fast_v = lag_fast_max
let hold_lag_slow_v = lag_slow_max
let hold_collapse_us = 1e6 * (t_hold_collapse - 20u)
let enable_off_collapse_us = 1e6 * (t_en_collapse - 20u)
let hold_drift_us = 1e6 * (t_hold_drift - 20u)
let enable_off_drift_us = 1e6 * (t_en_drift - 20u)
let ok_first_us = 1e6 * (t_ok_first - 2u)
let iavdd_up_na = -1e9 * i_up
let iavdd_absent_na = -1e9 * i_absent
let iavdd_ramp10_na = -1e9 * i_slow
let iavdd_first_early_na = -1e9 * i_first_early
let iavdd_first_late_na = -1e9 * i_first_late
echo "hold_lag_fast_v = $&hold_lag_fast_v"
echo "hold_lag_slow_v = $&hold_lag_slow_v"
echo "hold_fast_min_v = $&hold_fast_min"
echo "hold_slow_min_v = $&hold_slow_min"
echo "ok_fast_max_v = $&ok_fast_max"
echo "ok_slow_max_v = $&ok_slow_max"
echo "hold_first_max_v = $&hold_first_max"
echo "ok_first_min_v = $&ok_first_min"
echo "ok_first_us = $&ok_first_us"
echo "ok_no_avdd_max_v = $&ok_no_avdd_max"
echo "hold_collapse_us = $&hold_collapse_us"
echo "enable_off_collapse_us = $&enable_off_collapse_us"
echo "enable_on_before_collapse_v = $&en_collapse_before"
echo "ok_after_collapse_v = $&ok_collapse_after"
echo "hold_drift_us = $&hold_drift_us"
echo "hold_drift_dvdd_v = $&dvdd_hold_drift"
echo "enable_off_drift_us = $&enable_off_drift_us"
echo "iavdd_up_na = $&iavdd_up_na"
echo "iavdd_absent_na = $&iavdd_absent_na"
echo "iavdd_ramp10_na = $&iavdd_ramp10_na"
echo "iavdd_first_early_na = $&iavdd_first_early_na"
echo "iavdd_first_late_na = $&iavdd_first_late_na"
.endc
.end
