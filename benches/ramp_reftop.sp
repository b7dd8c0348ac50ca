korladder whole circuit with REFTOP arriving after AVDD and EN
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* AVDD reaches its level in 1 us with EN high and CODE at 1023, while REFTOP
* stays at 0 until 2 us and then ramps to 1.424 V over 20 us. REFBOT is up
* from the start. While REFTOP is low the AVDD comparator reads a good supply,
* so only the REFTOP checks hold bias_ok low. READY must not rise until VOUT
* has settled on the final REFTOP.

* SUPPLIES AND REFERENCES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Vreftop reftop_source 0 pwl(0 0 2u 0 22u 1.424)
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
save v(vout) v(ready_pin) v(reftop) v(bias_ok)
tran 2n 32u 0 25n
meas tran vout_final find v(vout) at = 31.9u
let band = abs(v(vout) - vout_final) - 0.5m
meas tran t_bias_ok when v(bias_ok) = 0.6 rise = 1
meas tran reftop_bias_ok_v find v(reftop) at = t_bias_ok
meas tran t_ready when v(ready_pin) = 0.6 rise = 1
meas tran t_ready_last when v(ready_pin) = 0.6 rise = last
meas tran t_settled when band = 0 cross = last
let bias_ok_after_ramp_ns = (t_bias_ok - 22u) * 1e9
let extra_ready_us = (t_ready_last - t_ready) * 1e6
let ready_margin_ns = (t_ready - t_settled) * 1e9
echo "reftop_bias_ok_v = $&reftop_bias_ok_v"
echo "bias_ok_after_ramp_ns = $&bias_ok_after_ramp_ns"
echo "extra_ready_us = $&extra_ready_us"
echo "ready_margin_ns = $&ready_margin_ns"
.endc
.end
