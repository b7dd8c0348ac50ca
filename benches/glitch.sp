korladder code-change glitch, whole circuit with its sequencer in d_cosim
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* Both supplies ramp up over 1 us and EN rises at 1.026 us with CODE at 511.
* READY is high by 4.0 us at every corner and crossing, and the code steps at
* 1 MS/s from 4.5 us: 511 to 512 and
* back, 31 to 32 and back, 0 to 1023 and back, with 511 to 31 and 31 to 0
* between them. Every change is judged, the ones between included.

* SUPPLIES AND REFERENCES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* CLOCK, ENABLE AND CODE
* As in the top bench: the code is one PWL of the code number, each bit is
* taken from it at DVDD level, and every input reaches the logic through
* 1 kOhm with 1 ns edges.
Vclk clk_source 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
Ven en_source 0 pwl(0 0 1.026u 0 1.027u {dvdd})
Vcode code 0 pwl(0 511 4.5u 511 4.501u 512 5.5u 512 5.501u 511 6.5u 511 6.501u 31 7.5u 31 7.501u 32
+ 8.5u 32 8.501u 31 9.5u 31 9.501u 0 10.5u 0 10.501u 1023 11.5u 1023 11.501u 0)
Bc0 c0_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bc1 c1_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bc2 c2_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bc3 c3_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bc4 c4_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bc5 c5_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bc6 c6_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Bc7 c7_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
Bc8 c8_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
Bc9 c9_source 0 V = v(dvdd) * (floor((v(code) + 0.5) / 512) - 2 * floor((v(code) + 0.5) / 1024))
Rclk clk_source clk_pin 1k
Ren en_source en_pin 1k
Rc0 c0_source c0_pin 1k
Rc1 c1_source c1_pin 1k
Rc2 c2_source c2_pin 1k
Rc3 c3_source c3_pin 1k
Rc4 c4_source c4_pin 1k
Rc5 c5_source c5_pin 1k
Rc6 c6_source c6_pin 1k
Rc7 c7_source c7_pin 1k
Rc8 c8_source c8_pin 1k
Rc9 c9_source c9_pin 1k

* SEQUENCER
* The bridges and the sequencer stand for small standard cells: 100 ps input
* and clock-to-output delay and 200 ps output edges (XSPICE defaults to 1 ns).
.model to_logic adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)
.model to_dvdd dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=100p
ain [clk_pin en_pin dvdd_ok bias_ok] [clk en dvdd_ok_d bias_ok_d] to_logic
acode [c9_pin c8_pin c7_pin c6_pin c5_pin c4_pin c3_pin c2_pin c1_pin c0_pin]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_logic
aseq [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 bias_ok_d dvdd_ok_d en clk]
+ [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 trackb_d ready buf_en_d bias_en_d] sequencer
aout [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 trackb_d ready buf_en_d bias_en_d]
+ [q9_pin q8_pin q7_pin q6_pin q5_pin q4_pin q3_pin q2_pin q1_pin q0_pin trackb_pin ready_pin buf_en_pin bias_en_pin] to_dvdd
Rq0 q0_pin q0 1k
Rq1 q1_pin q1 1k
Rq2 q2_pin q2 1k
Rq3 q3_pin q3 1k
Rq4 q4_pin q4 1k
Rq5 q5_pin q5 1k
Rq6 q6_pin q6 1k
Rq7 q7_pin q7 1k
Rq8 q8_pin q8 1k
Rq9 q9_pin q9 1k
Rbias_en bias_en_pin bias_en 1k
Rbuf_en buf_en_pin buf_en 1k
Rtrackb trackb_pin trackb 1k
Rready ready_pin 0 1meg

* DAC
Xdac q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bias_en buf_en trackb bias_ok dvdd_ok reftop refbot vout avdd dvdd 0 korladder
Cload vout 0 2p
Cbias_ok bias_ok 0 5f
Cdvdd_ok dvdd_ok 0 5f

* SIMULATION
* Settings of the top bench.
.options method=gear reltol=1e-4 klu
.control
* XSPICE cuts the truncation tolerance to 1; 4 saves about a fifth of the
* run and moves the peak at ff_hot by 5 %.
set xtrtol=4
save v(vout) v(code)
tran 1n 12.5u 0 25n
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(vout) v(code)
.endc
.end
