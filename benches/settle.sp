korladder full-scale settling, code 0 to 1023 and back
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* SUPPLIES AND REFERENCES
* Supplies ramp over 1 us, since an operating point with the latches and
* the bias core at full supply does not converge.
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* CODE AND OUTPUT SWITCH
* The sequencer's order at a 20 MHz clock: trackb rises (the hold opens) on
* the edge that samples the new code (3.95 us and 6.95 us), every code bit
* moves on the next edge (4 us and 7 us), and trackb falls four periods
* later. Each step is timed from its sampling edge. All edges are 1 ns
* through 1 kOhm.
Vcode code_source 0 pwl(0 0 4u 0 4.001u {dvdd} 7u {dvdd} 7.001u 0)
Vtrackb trackb_source 0 pwl(0 0 3.95u 0 3.951u {dvdd} 4.2u {dvdd} 4.201u 0
+ 6.95u 0 6.951u {dvdd} 7.2u {dvdd} 7.201u 0)
Rtrackb trackb_source trackb 1k
Rq0 code_source q0 1k
Rq1 code_source q1 1k
Rq2 code_source q2 1k
Rq3 code_source q3 1k
Rq4 code_source q4 1k
Rq5 code_source q5 1k
Rq6 code_source q6 1k
Rq7 code_source q7 1k
Rq8 code_source q8 1k
Rq9 code_source q9 1k
Rbias_en dvdd bias_en 1k
Rbuf_en dvdd buf_en 1k

* DAC
Xdac q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bias_en buf_en trackb bias_ok dvdd_ok reftop refbot vout avdd dvdd 0 korladder
Cload vout 0 2p
Cbias_ok bias_ok 0 5f
Cdvdd_ok dvdd_ok 0 5f

.options method=gear reltol=1e-4 klu
.control
save v(vout)
tran 1n 10u 0 2n
linearize v(vout)
wrdata settle.dat v(vout)
.endc
.end
