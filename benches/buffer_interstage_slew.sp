interstage buffer full-scale step in the follower, biased from the bias block
.options method=gear reltol=1e-4

VDD avdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Xbias en enb reftop ibias ib_odd ib_out bias_ok dvdd avdd 0 bias

* SOURCE AND LOAD
* The step comes through 3.2 kOhm of rppd, and the fine string returns to a source
* that tracks the input 32 mV lower, as the other buffer would.
VSTEP src 0 pwl(0 0.4 200n 0.4 201n 1.424 1.2u 1.424 1.201u 0.4 2.2u 0.4)
XRS src inp 0 rppd w=2u l=23.6u
XDUT inp out out ibias en enb avdd 0 buffer_interstage
RL out ret 32k
VRET ret 0 pwl(0 0.368 200n 0.368 201n 1.392 1.2u 1.392 1.201u 0.368 2.2u 0.368)
CL out 0 1.5p

.control
save out
tran 0.2n 2.2u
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

* 0.5 mV settling, from the step to the last exit from the band
let uprise = vhigh + 0.5m
let lorise = vhigh - 0.5m
let upfall = vend + 0.5m
let lofall = vend - 0.5m
meas tran ts_rise when v(out)=lorise cross=last from=200n to=1.2u
meas tran ts_fall when v(out)=upfall cross=last from=1.2u to=2.2u
let settle_rise = (ts_rise - 201n)*1e9
let settle_fall = (ts_fall - 1.201u)*1e9
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"

* OVERSHOOT
meas tran vmax max v(out) from=200n to=1.2u
meas tran vmin min v(out) from=1.2u to=2.2u
let overshoot_rise = (vmax - vhigh)*1e3
let overshoot_fall = (vend - vmin)*1e3
echo "overshoot_rise_mv = $&overshoot_rise"
echo "overshoot_fall_mv = $&overshoot_fall"
.endc
.end
