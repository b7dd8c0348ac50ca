korladder whole circuit at code 1023 on a slow AVDD ramp down
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* The enables and code come from DVDD through 1 kOhm, with no sequencer, so the
* buffers stay on after bias_ok falls, trackb low keeps the deglitch switch
* closed, and the run finds the lowest AVDD at
* which the DAC itself still holds code 1023. The code is 0 until 2 us, as the
* sequencer's register is in reset; with 1023 on the shifters during the
* supply ramp the run stopped at ss_cold with a timestep too small at REFTOP. The circuit wakes at its corner
* supply, VOUT is averaged from 14 to 15 us, and AVDD then falls to 2.0 V in
* 320 us (5 mV/us at 3.6 V), slow against the buffers' microsecond settling.

* SUPPLIES AND REFERENCES
Vavdd avdd 0 pwl(0 0 1u {vdd} 15u {vdd} 335u 2.0)
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* ENABLES AND CODE
Vbias_en bias_en_source 0 pwl(0 0 1.5u 0 1.501u {dvdd})
Vbuf_en buf_en_source 0 pwl(0 0 3u 0 3.001u {dvdd})
Rbias_en bias_en_source bias_en 1k
Rbuf_en buf_en_source buf_en 1k
Vcode code_source 0 pwl(0 0 2u 0 2.001u {dvdd})
Rtrackb trackb 0 1k
Rcode code_source code 1k

* DAC
Xdac code code code code code code code code code code bias_en buf_en trackb bias_ok dvdd_ok reftop refbot vout avdd dvdd 0 korladder
Cload vout 0 2p
Cbias_ok bias_ok 0 5f
Cdvdd_ok dvdd_ok 0 5f

.options method=gear reltol=1e-4 klu
.control
save v(vout) v(avdd) v(bias_ok)
tran 10n 335u 0 25n
meas tran vout_ref avg v(vout) from=14u to=15u
let error = abs(v(vout) - vout_ref)
meas tran t_lost when error = 0.5m rise = 1 from=15u
meas tran holdout_v find v(avdd) at = t_lost
meas tran t_ok_fall when v(bias_ok) = 0.6 fall = 1 from=15u
meas tran bias_ok_fall_v find v(avdd) at = t_ok_fall
let margin_mv = (bias_ok_fall_v - holdout_v) * 1e3
echo "vout_ref = $&vout_ref"
echo "holdout_v = $&holdout_v"
echo "bias_ok_fall_v = $&bias_ok_fall_v"
echo "margin_mv = $&margin_mv"
.endc
.end
