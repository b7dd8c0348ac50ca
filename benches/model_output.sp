korladder model parameters: output buffer, offsets, slew and small-signal settling

* SUPPLIES AND ENABLES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Von on 0 {vdd}
Voff off 0 0
Xbias on off reftop ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
Cbias_ok bias_ok 0 5f

* SOURCE
* The input steps 0.400 to 1.423 V at 1 us and back at 2.5 us, to mid-scale
* at 4 us, up 16 mV at 5 us and down again at 6 us. About 4 kOhm of rppd and 1 pF
* stand for the fine string's tap and the fine tree.
Vin source 0 pwl(0 0.400 1u 0.400 1.001u 1.423 2.5u 1.423 2.501u 0.400 4u 0.400 4.001u 0.912 5u 0.912 5.001u 0.928 6u 0.928 6.001u 0.912)
XRs source fine_out 0 rppd w=2u l=30.7u
XWfine_out fine_out 0 cparasitic c=1p

* BUFFER AND LOAD
Xout fine_out vout vout ib_out on off avdd 0 buffer_output
XWvout vout 0 cparasitic c=60f
Cload vout 0 2p

.options method=gear reltol=1e-4
.control
save v(fine_out) v(vout)
tran 0.5n 7u 0 2n

* OFFSETS
meas tran out_in_low find v(fine_out) at=0.95u
meas tran out_out_low find v(vout) at=0.95u
meas tran out_in_high find v(fine_out) at=2.45u
meas tran out_out_high find v(vout) at=2.45u

* SLEW, 20 TO 80 PERCENT
let out_20 = out_out_low + 0.2*(out_out_high - out_out_low)
let out_80 = out_out_low + 0.8*(out_out_high - out_out_low)
meas tran out_rise_20 when v(vout)=out_20 rise=1 from=1u to=2.5u
meas tran out_rise_80 when v(vout)=out_80 rise=1 from=1u to=2.5u
meas tran out_fall_80 when v(vout)=out_80 fall=1 from=2.5u to=4u
meas tran out_fall_20 when v(vout)=out_20 fall=1 from=2.5u to=4u

* FULL STEPS
* Time from each step to the last exit from the 0.5 mV band.
meas tran out_out_end find v(vout) at=3.95u
let out_band_rise = abs(v(vout) - out_out_high)
let out_band_fall = abs(v(vout) - out_out_end)
meas tran out_large_rise when out_band_rise=0.5m cross=last from=1u to=2.5u
meas tran out_large_fall when out_band_fall=0.5m cross=last from=2.5u to=4u

* SMALL STEPS
meas tran out_mid find v(vout) at=4.95u
meas tran out_up find v(vout) at=5.95u
meas tran out_down find v(vout) at=6.95u
let out_error_rise = abs(v(vout) - out_up)
let out_error_fall = abs(v(vout) - out_down)
meas tran out_small_rise when out_error_rise=0.5m cross=last from=5u to=6u
meas tran out_small_fall when out_error_fall=0.5m cross=last from=6u to=7u
.endc
.end
