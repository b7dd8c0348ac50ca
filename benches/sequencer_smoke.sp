korladder sequencer smoke test in d_cosim

.param tclk = 50n

* SUPPLY
vdvdd dvdd 0 {dvdd}

* STIMULUS
* EN rises 15 ns before a CLK edge, bias start-up is a PWL step, and the code
* moves from 1023 to 512 inside the buffer window to show the hold.
vclk clk_pin 0 pulse(0 {dvdd} 25n 1n 1n 24n {tclk})
ven en_pin 0 pwl(0 0 210n 0 211n {dvdd} 3600n {dvdd} 3601n 0 3810n 0 3811n {dvdd})
vdvdd_ok dvdd_ok_pin 0 pwl(0 0 60n 0 61n {dvdd} 6800n {dvdd} 6801n 0)
vbias_ok bias_ok_pin 0 pwl(0 0 1000n 0 1001n {dvdd} 6400n {dvdd} 6401n 0)
vcode_high code_high_pin 0 pwl(0 0 500n 0 501n {dvdd})
vcode_low code_low_pin 0 pwl(0 0 500n 0 501n {dvdd} 2000n {dvdd} 2001n 0)

* BRIDGES
* Bridges and the sequencer stand for small standard cells: 100 ps input
* delay, 100 ps clock to output and 200 ps output edges. Every XSPICE default
* is 1 ns, so each is set here.
.model to_logic adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)
.model to_dvdd dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=200p t_fall=200p)

ain [clk_pin en_pin dvdd_ok_pin bias_ok_pin] [clk en dvdd_ok bias_ok] to_logic
acode [code_high_pin code_low_pin code_low_pin code_low_pin code_low_pin code_low_pin
+ code_low_pin code_low_pin code_low_pin code_low_pin]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_logic

* SEQUENCER
* d_cosim takes each vector most significant bit first:
* inputs {code[9:0], bias_ok, dvdd_ok, en, clk}, outputs {code_q[9:0], trackb, ready, buf_en, bias_en}.
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=100p
aseq [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 bias_ok dvdd_ok en clk]
+ [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 trackb ready buf_en bias_en] sequencer

aout [ready buf_en bias_en q9 q0] [ready_pin buf_en_pin bias_en_pin code_q9_pin code_q0_pin] to_dvdd
rready ready_pin 0 1meg
rbuf_en buf_en_pin 0 1meg
rbias_en bias_en_pin 0 1meg
rcode_q9 code_q9_pin 0 1meg
rcode_q0 code_q0_pin 0 1meg

.control
save dvdd en_pin dvdd_ok_pin bias_ok_pin ready_pin buf_en_pin bias_en_pin code_q9_pin code_q0_pin
tran 0.1n 7000n 0 0.5n
let half = 0.5*v(dvdd)[0]

* FIRST WAKE
meas tran t_en when v(en_pin)=half rise=1
meas tran t_bias_ok when v(bias_ok_pin)=half rise=1
meas tran t_bias_en when v(bias_en_pin)=half rise=1
meas tran t_buf_en when v(buf_en_pin)=half rise=1
meas tran t_ready when v(ready_pin)=half rise=1
meas tran t_code_q9 when v(code_q9_pin)=half rise=1
meas tran t_code_q0 when v(code_q0_pin)=half fall=1

* EN LOW
meas tran t_en_off when v(en_pin)=half fall=1
meas tran t_bias_en_off when v(bias_en_pin)=half fall=1
meas tran t_buf_en_off when v(buf_en_pin)=half fall=1
meas tran t_ready_off when v(ready_pin)=half fall=1

* SECOND WAKE WITH BIAS_OK ALREADY HIGH
meas tran t_en2 when v(en_pin)=half rise=2
meas tran t_bias_en2 when v(bias_en_pin)=half rise=2
meas tran t_buf_en2 when v(buf_en_pin)=half rise=2
meas tran t_ready2 when v(ready_pin)=half rise=2

* BIAS_OK LOW, THEN DVDD_OK LOW
meas tran t_bias_ok_off when v(bias_ok_pin)=half fall=1
meas tran t_ready_off2 when v(ready_pin)=half fall=2
meas tran t_buf_en_off2 when v(buf_en_pin)=half fall=2
meas tran t_dvdd_ok_off when v(dvdd_ok_pin)=half fall=1
meas tran t_bias_en_off2 when v(bias_en_pin)=half fall=2

let ns = 1e9
let bias_en_ns = (t_bias_en - t_en)*ns
let buf_en_ns = (t_buf_en - t_en)*ns
let ready_ns = (t_ready - t_en)*ns
let bias_ok_to_buf_en_ns = (t_buf_en - t_bias_ok)*ns
let buf_en_to_ready_cycles = (t_ready - t_buf_en)/50n
let code_q0_after_ready_ns = (t_code_q0 - t_ready)*ns
let code_q9_after_en_ns = (t_code_q9 - t_en)*ns
let en_off_bias_en_ns = (t_bias_en_off - t_en_off)*ns
let en_off_buf_en_ns = (t_buf_en_off - t_en_off)*ns
let en_off_ready_ns = (t_ready_off - t_en_off)*ns
let bias_en2_ns = (t_bias_en2 - t_en2)*ns
let buf_en2_ns = (t_buf_en2 - t_en2)*ns
let ready2_ns = (t_ready2 - t_en2)*ns
let bias_ok_off_ready_ns = (t_ready_off2 - t_bias_ok_off)*ns
let bias_ok_off_buf_en_ns = (t_buf_en_off2 - t_bias_ok_off)*ns
let dvdd_ok_off_bias_en_ns = (t_bias_en_off2 - t_dvdd_ok_off)*ns

echo "bias_en_ns = $&bias_en_ns"
echo "buf_en_ns = $&buf_en_ns"
echo "ready_ns = $&ready_ns"
echo "bias_ok_to_buf_en_ns = $&bias_ok_to_buf_en_ns"
echo "buf_en_to_ready_cycles = $&buf_en_to_ready_cycles"
echo "code_q9_after_en_ns = $&code_q9_after_en_ns"
echo "code_q0_after_ready_ns = $&code_q0_after_ready_ns"
echo "en_off_bias_en_ns = $&en_off_bias_en_ns"
echo "en_off_buf_en_ns = $&en_off_buf_en_ns"
echo "en_off_ready_ns = $&en_off_ready_ns"
echo "bias_en2_ns = $&bias_en2_ns"
echo "buf_en2_ns = $&buf_en2_ns"
echo "ready2_ns = $&ready2_ns"
echo "bias_ok_off_ready_ns = $&bias_ok_off_ready_ns"
echo "bias_ok_off_buf_en_ns = $&bias_ok_off_buf_en_ns"
echo "dvdd_ok_off_bias_en_ns = $&dvdd_ok_off_bias_en_ns"
.endc

.end
