korladder power-down current and output
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* Three copies, each powered up from AVDD = 0 over 1 us:
*   enlow, EN low with DVDD up (the sequencer holds every output low)
*   nodvdd, DVDD absent throughout
*   ramp, DVDD absent until 10 us, then ramping to its level over 100 us with EN low

* REFERENCES
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* EN LOW
Vavdd_enlow avdd_enlow 0 pwl(0 0 1u {vdd})
Vdvdd_enlow dvdd_enlow 0 {dvdd}
Rlow_enlow low_enlow 0 1k
Xenlow low_enlow low_enlow low_enlow low_enlow low_enlow low_enlow low_enlow low_enlow low_enlow low_enlow
+ low_enlow low_enlow low_enlow bias_ok_enlow dvdd_ok_enlow reftop refbot vout_enlow avdd_enlow dvdd_enlow 0 korladder
Cload_enlow vout_enlow 0 2p

* DVDD ABSENT
Vavdd_nodvdd avdd_nodvdd 0 pwl(0 0 1u {vdd})
Vdvdd_nodvdd dvdd_nodvdd 0 0
Rlow_nodvdd low_nodvdd 0 1k
Xnodvdd low_nodvdd low_nodvdd low_nodvdd low_nodvdd low_nodvdd low_nodvdd low_nodvdd low_nodvdd low_nodvdd low_nodvdd
+ low_nodvdd low_nodvdd low_nodvdd bias_ok_nodvdd dvdd_ok_nodvdd reftop refbot vout_nodvdd avdd_nodvdd dvdd_nodvdd 0 korladder
Cload_nodvdd vout_nodvdd 0 2p

* DVDD RAMP WITH EN LOW
Vavdd_ramp avdd_ramp 0 pwl(0 0 1u {vdd})
Vdvdd_ramp dvdd_ramp 0 pwl(0 0 10u 0 110u {dvdd})
Rlow_ramp low_ramp 0 1k
Xramp low_ramp low_ramp low_ramp low_ramp low_ramp low_ramp low_ramp low_ramp low_ramp low_ramp
+ low_ramp low_ramp low_ramp bias_ok_ramp dvdd_ok_ramp reftop refbot vout_ramp avdd_ramp dvdd_ramp 0 korladder
Cload_ramp vout_ramp 0 2p

* KLU takes the run at ss_cold from about 18 minutes to about 2.
.options method=gear reltol=1e-4 klu
.control
save i(vavdd_enlow) i(vavdd_nodvdd) i(vavdd_ramp) v(vout_enlow) v(vout_nodvdd) v(vout_ramp)
tran 10n 110u 0 100n
meas tran i_enlow avg i(vavdd_enlow) from=5u to=10u
meas tran i_nodvdd avg i(vavdd_nodvdd) from=5u to=10u
let vabs_enlow = abs(v(vout_enlow))
let vabs_nodvdd = abs(v(vout_nodvdd))
let vabs_ramp = abs(v(vout_ramp))
meas tran v_enlow max vabs_enlow from=5u to=10u
meas tran v_nodvdd max vabs_nodvdd from=5u to=10u
meas tran v_ramp max vabs_ramp from=10u to=110u
let iavdd_enlow_na = -1e9 * i_enlow
let iavdd_nodvdd_na = -1e9 * i_nodvdd
let iavdd_na = (iavdd_enlow_na + iavdd_nodvdd_na + abs(iavdd_enlow_na - iavdd_nodvdd_na)) / 2
let vout_enlow_mv = 1e3 * v_enlow
let vout_nodvdd_mv = 1e3 * v_nodvdd
let vout_ramp_mv = 1e3 * v_ramp
let vout_pair_mv = (vout_enlow_mv + vout_nodvdd_mv + abs(vout_enlow_mv - vout_nodvdd_mv)) / 2
let vout_mv = (vout_pair_mv + vout_ramp_mv + abs(vout_pair_mv - vout_ramp_mv)) / 2
echo "iavdd_enlow_na = $&iavdd_enlow_na"
echo "iavdd_nodvdd_na = $&iavdd_nodvdd_na"
echo "iavdd_na = $&iavdd_na"
echo "vout_enlow_mv = $&vout_enlow_mv"
echo "vout_nodvdd_mv = $&vout_nodvdd_mv"
echo "vout_ramp_mv = $&vout_ramp_mv"
echo "vout_mv = $&vout_mv"
.endc
.end
