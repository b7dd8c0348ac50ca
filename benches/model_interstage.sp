korladder model parameters: interstage buffer pair, offsets, slew and small-signal settling
* The pair is driven from the coarse string through its trees, its real
* source, and loaded by the fine tree and the output buffer.

* SUPPLIES AND ENABLES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Von on 0 {vdd}
Voff off 0 0
Xbias on off reftop ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
Cbias_ok bias_ok 0 5f

* REFERENCES
* Both references rise 16 mV at 5 us and fall back at 6 us, which moves every
* tap and so both inputs by 16 mV through their trees.
Vreftop reftop_source 0 pwl(0 1.424 5u 1.424 5.001u 1.440 6u 1.440 6.001u 1.424)
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 pwl(0 0.400 5u 0.400 5.001u 0.416 6u 0.416 6.001u 0.400)
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* COARSE CODE AT AVDD LEVEL
* Coarse code 0 to 31 at 1 us and back at 2.5 us (the pair 0.400/0.432 V to
* 1.424/1.392 V), then 16 at 4 us (0.912/0.944 V). The bits switch through
* 1 kOhm with 1 ns edges, as the level shifters deliver them.
Vlow low_source 0 pwl(0 0 1u 0 1.001u {vdd} 2.5u {vdd} 2.501u 0)
Vlowb lowb_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2.5u 0 2.501u {vdd})
Vhigh high_source 0 pwl(0 0 1u 0 1.001u {vdd} 2.5u {vdd} 2.501u 0 4u 0 4.001u {vdd})
Vhighb highb_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2.5u 0 2.501u {vdd} 4u {vdd} 4.001u 0)
Rc0 low_source c0 1k
Rc1 low_source c1 1k
Rc2 low_source c2 1k
Rc3 low_source c3 1k
Rc4 high_source c4 1k
Rc0b lowb_source c0b 1k
Rc1b lowb_source c1b 1k
Rc2b lowb_source c2b 1k
Rc3b lowb_source c3b 1k
Rc4b highb_source c4b 1k

* COARSE PATH
Xcoarse refbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 reftop 0 coarse_string
Xeven refbot t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 reftop c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b ineven avdd 0 tree_even
Xodd t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 c1 c1b c2 c2b c3 c3b c4 c4b inodd avdd 0 tree_odd
XWineven ineven 0 cparasitic c=30f
XWinodd inodd 0 cparasitic c=30f

* CORE AND ITS LOAD
* The fine tree sits at fine code 16 and drives the output buffer into 2 pF.
Xcore ineven inodd n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 ib_even ib_odd on off avdd 0 fine_core
Xfine n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 off on off on off on off on on off off on fine_out avdd 0 tree_fine
XWfine_out fine_out 0 cparasitic c=30f
Xout fine_out vout vout ib_out on off avdd 0 buffer_output
Cload vout 0 2p

.options method=gear reltol=1e-4
.control
save v(ineven) v(inodd) v(n0) v(n32)
tran 0.5n 7u 0 2n

* OFFSETS
meas tran even_in_low find v(ineven) at=0.95u
meas tran even_out_low find v(n0) at=0.95u
meas tran odd_in_low find v(inodd) at=0.95u
meas tran odd_out_low find v(n32) at=0.95u
meas tran even_in_high find v(ineven) at=2.45u
meas tran even_out_high find v(n0) at=2.45u
meas tran odd_in_high find v(inodd) at=2.45u
meas tran odd_out_high find v(n32) at=2.45u

* SLEW, 20 TO 80 PERCENT
let even_20 = even_out_low + 0.2*(even_out_high - even_out_low)
let even_80 = even_out_low + 0.8*(even_out_high - even_out_low)
let odd_20 = odd_out_low + 0.2*(odd_out_high - odd_out_low)
let odd_80 = odd_out_low + 0.8*(odd_out_high - odd_out_low)
meas tran even_rise_20 when v(n0)=even_20 rise=1 from=1u to=2.5u
meas tran even_rise_80 when v(n0)=even_80 rise=1 from=1u to=2.5u
meas tran even_fall_80 when v(n0)=even_80 fall=1 from=2.5u to=4u
meas tran even_fall_20 when v(n0)=even_20 fall=1 from=2.5u to=4u
meas tran odd_rise_20 when v(n32)=odd_20 rise=1 from=1u to=2.5u
meas tran odd_rise_80 when v(n32)=odd_80 rise=1 from=1u to=2.5u
meas tran odd_fall_80 when v(n32)=odd_80 fall=1 from=2.5u to=4u
meas tran odd_fall_20 when v(n32)=odd_20 fall=1 from=2.5u to=4u

* FULL STEPS
* Time from each step to the last exit from the 0.5 mV band.
meas tran even_out_end find v(n0) at=3.95u
meas tran odd_out_end find v(n32) at=3.95u
let even_band_rise = abs(v(n0) - even_out_high)
let even_band_fall = abs(v(n0) - even_out_end)
let odd_band_rise = abs(v(n32) - odd_out_high)
let odd_band_fall = abs(v(n32) - odd_out_end)
meas tran even_large_rise when even_band_rise=0.5m cross=last from=1u to=2.5u
meas tran even_large_fall when even_band_fall=0.5m cross=last from=2.5u to=4u
meas tran odd_large_rise when odd_band_rise=0.5m cross=last from=1u to=2.5u
meas tran odd_large_fall when odd_band_fall=0.5m cross=last from=2.5u to=4u

* SMALL STEPS
* Time from each 16 mV step to the last exit from the 0.5 mV band.
meas tran even_mid find v(n0) at=4.95u
meas tran even_up find v(n0) at=5.95u
meas tran even_down find v(n0) at=6.95u
meas tran odd_mid find v(n32) at=4.95u
meas tran odd_up find v(n32) at=5.95u
meas tran odd_down find v(n32) at=6.95u
let even_error_rise = abs(v(n0) - even_up)
let even_error_fall = abs(v(n0) - even_down)
let odd_error_rise = abs(v(n32) - odd_up)
let odd_error_fall = abs(v(n32) - odd_down)
meas tran even_small_rise when even_error_rise=0.5m cross=last from=5u to=6u
meas tran even_small_fall when even_error_fall=0.5m cross=last from=6u to=7u
meas tran odd_small_rise when odd_error_rise=0.5m cross=last from=5u to=6u
meas tran odd_small_fall when odd_error_fall=0.5m cross=last from=6u to=7u
.endc
.end
