fine_core full-scale settling, code 0 to 1023 and back, at the fine taps
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/buffer_interstage.spice
.include $ROOT/spice/fine_string.spice
.include $ROOT/spice/coarse_string.spice
.include $ROOT/spice/tree_even.spice
.include $ROOT/spice/tree_odd.spice
.include $ROOT/spice/tree_fine.spice
.include $ROOT/spice/buffer_output.spice
.include $ROOT/spice/bias.spice

* SUPPLIES AND REFERENCES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* ENABLES AT AVDD LEVEL
Von on_source 0 pwl(0 0 1u {vdd})
Ron_bias on_source bias_on 1k
Ron_buf on_source buf_on 1k
Roff_bias 0 bias_onb 1k
Roff_buf 0 buf_onb 1k

* CODE AT AVDD LEVEL
* Every bit rises at 4 us and falls at 7 us with 1 ns edges through 1 kOhm.
* Code 0 selects fine tap n0 and code 1023 selects n1.
Vcode code_source 0 pwl(0 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0)
Vcodeb codeb_source 0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u 0 7u 0 7.001u {vdd})
Rc0 code_source c0 1k
Rc1 code_source c1 1k
Rc2 code_source c2 1k
Rc3 code_source c3 1k
Rc4 code_source c4 1k
Rf0 code_source f0 1k
Rf1 code_source f1 1k
Rf2 code_source f2 1k
Rf3 code_source f3 1k
Rf4 code_source f4 1k
Rc0b codeb_source c0b 1k
Rc1b codeb_source c1b 1k
Rc2b codeb_source c2b 1k
Rc3b codeb_source c3b 1k
Rc4b codeb_source c4b 1k
Rf0b codeb_source f0b 1k
Rf1b codeb_source f1b 1k
Rf2b codeb_source f2b 1k
Rf3b codeb_source f3b 1k
Rf4b codeb_source f4b 1k

* BIAS
Xbias bias_on bias_onb reftop ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
Cbias_ok bias_ok 0 5f

* COARSE PATH
Xcoarse refbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 reftop 0 coarse_string
Xeven refbot t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 reftop c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b ineven avdd 0 tree_even
Xodd t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 c1 c1b c2 c2b c3 c3b c4 c4b inodd avdd 0 tree_odd

* CORE
Xcore ineven inodd n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 ib_even ib_odd buf_on buf_onb avdd 0 fine_core

* LOAD
Xfine n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b c0 c0b fine_out avdd 0 tree_fine
Xout fine_out vout vout ib_out buf_on buf_onb avdd 0 buffer_output
Cload vout 0 2p

* The waveform holds n1 through the rising hold and n0 through the falling one,
* the taps that the two codes select.
.options method=gear reltol=1e-4
.control
save v(n0) v(n1)
tran 1n 10u 0 2n
linearize v(n0) v(n1)
let tap = v(n1) * (time lt 7u) + v(n0) * (time ge 7u)
wrdata settle.dat tap
.endc
.end
