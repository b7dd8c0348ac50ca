output buffer full-scale step in the follower, biased from the bias block
.options method=gear reltol=1e-4

VDD avdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Xbias en enb reftop ib_even ib_odd ibias bias_ok dvdd avdd 0 bias

* SOURCE AND LOAD
VSTEP src 0 pwl(0 0.4 200n 0.4 201n 1.424 1.2u 1.424 1.201u 0.4 2.2u 0.4)
XRS src inp 0 rppd w=2u l=30.7u
CIN inp 0 1p
XDUT inp out out ibias en enb avdd 0 buffer_output
CL out 0 2p

* RAMP AS THE INTERSTAGE BUFFERS DELIVER IT
* The same step at 2.5 V/us, from 200 ns to 610 ns and back from 1.2 us.
VDD2 avdd2 0 {vdd}
Xbias2 en enb reftop ib_even2 ib_odd2 ibias2 bias_ok2 dvdd avdd2 0 bias
VRAMP src2 0 pwl(0 0.4 200n 0.4 610n 1.424 1.2u 1.424 1.61u 0.4 2.2u 0.4)
XRS2 src2 inp2 0 rppd w=2u l=30.7u
CIN2 inp2 0 1p
XDUT2 inp2 out2 out2 ibias2 en enb avdd2 0 buffer_output
CL2 out2 0 2p

.control
save out out2 i(vdd)
tran 0.1n 2.2u
meas tran iavg avg i(vdd) from=100n to=195n
let iavdd = -iavg*1e6
echo "iavdd_ua = $&iavdd"

* SLEW, 20 TO 80 PERCENT
meas tran vlow find v(out) at=195n
meas tran vhigh find v(out) at=1.195u
meas tran vend find v(out) at=2.195u
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
meas tran tr20 when v(out)=v20 rise=1
meas tran tr80 when v(out)=v80 rise=1
meas tran tf80 when v(out)=v80 fall=1 td=1.2u
meas tran tf20 when v(out)=v20 fall=1 td=1.2u
let slew_rise = 0.6*(vhigh - vlow)/(tr80 - tr20)/1e6
let slew_fall = 0.6*(vhigh - vend)/(tf20 - tf80)/1e6
echo "slew_rise_vus = $&slew_rise"
echo "slew_fall_vus = $&slew_fall"

* 0.5 MV SETTLING
* Time from the step to the last exit from the band around each final value.
let error_rise = abs(v(out) - vhigh)
let error_fall = abs(v(out) - vend)
meas tran ts_rise when error_rise=0.5m cross=last from=200n to=1.2u
meas tran ts_fall when error_fall=0.5m cross=last from=1.2u to=2.2u
let settle_rise = (ts_rise - 201n)*1e9
let settle_fall = (ts_fall - 1.201u)*1e9
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"

* OVERSHOOT
* Beyond each final value after the step, as the deglitch hold delivers it.
meas tran peak_rise max v(out) from=201n to=1.2u
meas tran dip_fall min v(out) from=1.201u to=2.2u
let overshoot_rise = (peak_rise - vhigh)*1e3
let overshoot_fall = (vend - dip_fall)*1e3
echo "overshoot_rise_mv = $&overshoot_rise"
echo "overshoot_fall_mv = $&overshoot_fall"

* LAG BEHIND THE RAMP
* Time from the end of the input ramp to the last exit from the 0.5 mV band.
meas tran vhigh2 find v(out2) at=1.195u
meas tran vend2 find v(out2) at=2.195u
let error_rise2 = abs(v(out2) - vhigh2)
let error_fall2 = abs(v(out2) - vend2)
meas tran tl_rise when error_rise2=0.5m cross=last from=200n to=1.2u
meas tran tl_fall when error_fall2=0.5m cross=last from=1.2u to=2.2u
let lag_rise = (tl_rise - 610n)*1e9
let lag_fall = (tl_fall - 1.61u)*1e9
echo "lag_rise_ns = $&lag_rise"
echo "lag_fall_ns = $&lag_fall"
.endc
.end
