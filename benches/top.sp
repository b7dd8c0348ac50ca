korladder whole circuit with its sequencer in d_cosim
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* Both supplies ramp up over 1 us with EN low. EN rises 1.5 ns after a CLK
* edge, its worst phase, with CODE held at 1023 (first wake). The code list
* follows at 1 MS/s from 6 us. EN then drops with CODE at 0, and rises again
* (second wake). CODE moves to 1023 at 19.2 us, while the register holds
* between buf_en and READY at every corner (buf_en 0.7 to 1.0 us after EN and
* READY 1.8 us later), so READY must still vouch for the code the register held.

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
* The code is one PWL of the code number; each bit is taken from it at DVDD
* level and every input reaches the logic through 1 kOhm with 1 ns edges.
* The pins carry no capacitor. A 5 fF pin load with the 1 kOhm is a 5 ps pole
* that the step control resolved at both corners of every clock edge, which
* cost two fifths of the time points and moved no edge by more than 5 ps.
Vclk clk_source 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
Ven en_source 0 pwl(0 0 2.026u 0 2.027u {dvdd} 16.2u {dvdd} 16.201u 0 17.026u 0 17.027u {dvdd})
Vcode code 0 pwl(0 1023 6u 1023 6.001u 0 7u 0 7.001u 1023 8u 1023 8.001u 512 9u 512 9.001u 511
+ 10u 511 10.001u 31 11u 31 11.001u 32 12u 32 12.001u 33 13u 33 13.001u 992 14u 992 14.001u 341
+ 15u 341 15.001u 682 16.2u 682 16.201u 0 19.2u 0 19.201u 1023)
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
* The maximum step is half a clock period. The clock and PWL breakpoints put
* steps on every edge, and the truncation error sets them in between. Keep
* trtol at the 1 that XSPICE sets: with xtrtol=7 the run stops with a timestep
* too small at bias_onb when the second wake releases the bias.
.options method=gear reltol=1e-4 klu
.control
* XSPICE cuts the truncation tolerance to 1; 4 saves a fifth of the run and
* moves the figures by under 0.02 %.
set xtrtol=4
save v(vout) v(ready_pin) v(en_pin) v(buf_en_pin) v(code) v(q0_pin) v(q1_pin) v(q2_pin) v(q3_pin) v(q4_pin) v(q5_pin) v(q6_pin) v(q7_pin) v(q8_pin) v(q9_pin) i(vavdd) v(bias_ok)
tran 1n 20.5u 0 25n
set wr_singlescale
set wr_vecnames
wrdata top.dat v(vout) v(ready_pin) v(en_pin) v(buf_en_pin) v(code) v(q0_pin) v(q1_pin) v(q2_pin) v(q3_pin) v(q4_pin) v(q5_pin) v(q6_pin) v(q7_pin) v(q8_pin) v(q9_pin)
meas tran iavdd avg i(vavdd) from=6.025u to=16.025u
let iavdd_ua = -1e6 * iavdd
echo "iavdd_ua = $&iavdd_ua"
meas tran t_bias_ok when v(bias_ok) = 0.6 rise = 1
meas tran t_buf_en when v(buf_en_pin) = 0.6 rise = 1
meas tran t_ready when v(ready_pin) = 0.6 rise = 1
let bias_ok_ns = (t_bias_ok - 2.0265u) * 1e9
let buf_en_ns = (t_buf_en - 2.0265u) * 1e9
let ready_ns = (t_ready - 2.0265u) * 1e9
echo "bias_ok_ns = $&bias_ok_ns"
echo "buf_en_ns = $&buf_en_ns"
echo "ready_ns = $&ready_ns"
.endc
.end
