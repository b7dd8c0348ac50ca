korladder small code steps on the transistors, 511/512 and 31/32 both ways
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/korladder.spice

* SUPPLIES AND REFERENCES
* Supplies ramp over 1 us, as in the settle bench.
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* CODE AND OUTPUT SWITCH
* Codes at 1 MS/s: 511, then 512 at 4 us, 511 at 5 us, 31 at 6 us, 32 at
* 7 us and 31 at 8 us. As in the settle bench, trackb rises on the edge that
* samples each code, 50 ns before the bits move, and falls four periods
* after they have. All edges are 1 ns through 1 kOhm.
Vlow low_source 0 pwl(0 {dvdd} 4u {dvdd} 4.001u 0 5u 0 5.001u {dvdd} 7u {dvdd} 7.001u 0 8u 0 8.001u {dvdd})
Vbit5 bit5_source 0 pwl(0 {dvdd} 4u {dvdd} 4.001u 0 5u 0 5.001u {dvdd} 6u {dvdd} 6.001u 0 7u 0 7.001u {dvdd} 8u {dvdd} 8.001u 0)
Vmid mid_source 0 pwl(0 {dvdd} 4u {dvdd} 4.001u 0 5u 0 5.001u {dvdd} 6u {dvdd} 6.001u 0)
Vbit9 bit9_source 0 pwl(0 0 4u 0 4.001u {dvdd} 5u {dvdd} 5.001u 0)
Vtrackb trackb_source 0 pwl(0 0 3.95u 0 3.951u {dvdd} 4.2u {dvdd} 4.201u 0
+ 4.95u 0 4.951u {dvdd} 5.2u {dvdd} 5.201u 0 5.95u 0 5.951u {dvdd} 6.2u {dvdd} 6.201u 0
+ 6.95u 0 6.951u {dvdd} 7.2u {dvdd} 7.201u 0 7.95u 0 7.951u {dvdd} 8.2u {dvdd} 8.201u 0)
Rtrackb trackb_source trackb 1k
Rq0 low_source q0 1k
Rq1 low_source q1 1k
Rq2 low_source q2 1k
Rq3 low_source q3 1k
Rq4 low_source q4 1k
Rq5 bit5_source q5 1k
Rq6 mid_source q6 1k
Rq7 mid_source q7 1k
Rq8 mid_source q8 1k
Rq9 bit9_source q9 1k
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
tran 1n 9u 0 2n
linearize v(vout)
wrdata transistor_steps.dat v(vout)
.endc
.end
