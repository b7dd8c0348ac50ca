* korladder analog macro: the signal path behind its level shifters
.subckt korladder q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bias_en buf_en trackb bias_ok dvdd_ok reftop refbot vout avdd dvdd vss

* CODE SHIFTERS
* q[4:0] is the fine code f and q[9:5] the coarse code c.
XLf0 q0 f0 f0b hold dvdd avdd vss level_shifter
XLf1 q1 f1 f1b hold dvdd avdd vss level_shifter
XLf2 q2 f2 f2b hold dvdd avdd vss level_shifter
XLf3 q3 f3 f3b hold dvdd avdd vss level_shifter
XLf4 q4 f4 f4b hold dvdd avdd vss level_shifter
XLc0 q5 c0 c0b hold dvdd avdd vss level_shifter
XLc1 q6 c1 c1b hold dvdd avdd vss level_shifter
XLc2 q7 c2 c2b hold dvdd avdd vss level_shifter
XLc3 q8 c3 c3b hold dvdd avdd vss level_shifter
XLc4 q9 c4 c4b hold dvdd avdd vss level_shifter

* ENABLES
* Every latch is held off while DVDD is absent: the enables so that nothing
* wakes, and the code latches so that none rests mid-rail and conducts. The
* switch's shifter takes trackb, so a held-off latch leaves the switch closed.
XLbias bias_en bias_on bias_onb hold dvdd avdd vss level_shifter
XLbuf buf_en buf_on buf_onb hold dvdd avdd vss level_shifter
XLtrack trackb trackb_on track_on hold dvdd avdd vss level_shifter
Xmonitor dvdd hold dvdd_ok avdd vss dvdd_monitor

* SIGNAL PATH
Xcore c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b bias_on bias_onb buf_on buf_onb track_on trackb_on bias_ok reftop refbot vout avdd dvdd vss dac_core

* WIRE LOAD ESTIMATES
* hold runs past all thirteen shifters.
XWhold hold vss cparasitic c=100f
XWdvdd_ok dvdd_ok vss cparasitic c=30f
.ends korladder
