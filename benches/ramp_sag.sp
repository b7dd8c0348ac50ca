korladder whole circuit through an AVDD sag with EN high
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* CODE is 1023 and EN high from the start, and AVDD reaches its level in 1 us,
* so READY is up by about 4 us. From 8 us AVDD falls to 2.2 V in 10 us, below
* the detector's falling threshold and below the lowest supply at which the
* DAC holds code 1023, stays there 5 us and returns in 30 us, near the slope
* of the 100 us ramp. READY must fall, and rise again only once VOUT has
* settled. The return is slower than the fall because VOUT itself moves by
* more than 0.5 LSB while AVDD slews at 0.1 V/us (sag_error_mv, the largest
* error while READY is high from 8 us on).

* SUPPLIES AND REFERENCES
Vavdd avdd 0 pwl(0 0 1u {vdd} 8u {vdd} 18u 2.2 23u 2.2 53u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* CLOCK, ENABLE AND CODE
Vclk clk_source 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
Rclk clk_source clk_pin 1k
Ren dvdd en_pin 1k
Rcode dvdd code_pin 1k

* SEQUENCER
.model to_logic adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)
.model to_dvdd dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=100p
ain [clk_pin en_pin dvdd_ok bias_ok code_pin] [clk en dvdd_ok_d bias_ok_d d] to_logic
aseq [d d d d d d d d d d bias_ok_d dvdd_ok_d en clk]
+ [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 track_d ready buf_en_d bias_en_d] sequencer
aout [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 track_d ready buf_en_d bias_en_d]
+ [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 track ready_pin buf_en bias_en] to_dvdd
Rready ready_pin 0 1meg

* DAC
Xdac q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bias_en buf_en track bias_ok dvdd_ok reftop refbot vout avdd dvdd 0 korladder
Cload vout 0 2p
Cbias_ok bias_ok 0 5f
Cdvdd_ok dvdd_ok 0 5f

.options method=gear reltol=1e-4 klu
.control
save v(vout) v(ready_pin) v(avdd)
tran 2n 58u 0 25n
meas tran vout_final find v(vout) at = 57.9u
let band = abs(v(vout) - vout_final) - 0.5m

* SAG
meas tran t_ready_first when v(ready_pin) = 0.6 rise = 1
meas tran t_drop when v(ready_pin) = 0.6 fall = 1
meas tran avdd_drop_v find v(avdd) at = t_drop
let ready_error = abs(v(vout) - vout_final) * (v(ready_pin) gt 0.6)
meas tran sag_error max ready_error from = 8u
let sag_error_mv = sag_error * 1e3

* RECOVERY
meas tran t_ready when v(ready_pin) = 0.6 rise = 2
meas tran t_ready_last when v(ready_pin) = 0.6 rise = last
meas tran avdd_ready_v find v(avdd) at = t_ready
meas tran t_settled when band = 0 cross = last
let ready_margin_ns = (t_ready - t_settled) * 1e9
let extra_ready_us = (t_ready_last - t_ready) * 1e6

echo "avdd_drop_v = $&avdd_drop_v"
echo "sag_error_mv = $&sag_error_mv"
echo "avdd_ready_v = $&avdd_ready_v"
echo "extra_ready_us = $&extra_ready_us"
echo "ready_margin_ns = $&ready_margin_ns"
.endc
.end
