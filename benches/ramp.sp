korladder whole circuit on a slow AVDD ramp with EN high
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* DVDD, CLK and EN are up from the start and CODE is 1023; AVDD ramps from 0
* to its level in 100 us. READY must not rise until VOUT has settled, so the
* buffers must have headroom for code 1023 by the time bias_ok lets the
* sequencer count. The references are applied from the start, before AVDD,
* so the first 25 us also show what REFTOP drives into an unpowered AVDD.

* SUPPLIES AND REFERENCES
Vavdd avdd 0 pwl(0 0 100u {vdd})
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
+ [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 trackb_d ready buf_en_d bias_en_d] sequencer
aout [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 trackb_d ready buf_en_d bias_en_d]
+ [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 trackb ready_pin buf_en bias_en] to_dvdd
Rready ready_pin 0 1meg

* DAC
Xdac q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bias_en buf_en trackb bias_ok dvdd_ok reftop refbot vout avdd dvdd 0 korladder
Cload vout 0 2p
Cbias_ok bias_ok 0 5f
Cdvdd_ok dvdd_ok 0 5f

* The maximum step is half a clock period; the pins carry no capacitor, as in
* the top bench, so the step control does not resolve a 5 ps pole at every
* clock edge.
.options method=gear reltol=1e-4 klu
.control
save v(vout) v(ready_pin) v(avdd) i(vreftop) i(vrefbot)
tran 2n 110u 0 25n
meas tran t_ready when v(ready_pin) = 0.6 rise = 1
meas tran avdd_ready_v find v(avdd) at = t_ready
meas tran vout_final find v(vout) at = 109u
let band = abs(v(vout) - vout_final) - 0.5m
meas tran t_settled when band = 0 cross = last
let ready_margin_ns = (t_ready - t_settled) * 1e9
meas tran iref_top min i(vreftop) from=0 to=25u
meas tran iref_top_final avg i(vreftop) from=105u to=110u
let reftop_early_ua = -1e6 * iref_top
let reftop_final_ua = -1e6 * iref_top_final
echo "avdd_ready_v = $&avdd_ready_v"
echo "reftop_early_ua = $&reftop_early_ua"
echo "reftop_final_ua = $&reftop_final_ua"
echo "ready_margin_ns = $&ready_margin_ns"
.endc
.end
