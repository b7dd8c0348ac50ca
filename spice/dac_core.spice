* korladder signal path: strings, trees, buffers and bias, with AVDD-level controls
.subckt dac_core c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b bias_on bias_onb buf_on buf_onb track trackb bias_ok reftop refbot vout avdd dvdd vss

* BIAS
Xbias bias_on bias_onb reftop ib_even ib_odd ib_out bias_ok dvdd avdd vss bias

* COARSE STRING AND TREES
Xcoarse refbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 reftop vss coarse_string
Xeven refbot t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 reftop c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b ineven avdd vss tree_even
Xodd t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 c1 c1b c2 c2b c3 c3b c4 c4b inodd avdd vss tree_odd

* FINE CORE AND TREE
Xcore ineven inodd n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 ib_even ib_odd buf_on buf_onb avdd vss fine_core
Xfine n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b c0 c0b fine_out avdd vss tree_fine

* DEGLITCH HOLD AND OUTPUT BUFFER
Xhold fine_out held track trackb avdd vss deglitch
Xout held vout vout ib_out buf_on buf_onb avdd vss buffer_output

* WIRE LOAD ESTIMATES
* Routing between blocks at about 0.1 fF/um over the floor plan's lengths.
* The drawn fine core carries its own wiring, so n0 and n32 have none here.
XWineven ineven vss cparasitic c=30f
XWinodd inodd vss cparasitic c=30f
XWfine_out fine_out vss cparasitic c=30f
XWheld held vss cparasitic c=20f
XWvout vout vss cparasitic c=60f
XWib_even ib_even vss cparasitic c=20f
XWib_odd ib_odd vss cparasitic c=20f
XWib_out ib_out vss cparasitic c=20f
XWc0 c0 vss cparasitic c=60f
XWc0b c0b vss cparasitic c=60f
XWc1 c1 vss cparasitic c=40f
XWc1b c1b vss cparasitic c=40f
XWc2 c2 vss cparasitic c=40f
XWc2b c2b vss cparasitic c=40f
XWc3 c3 vss cparasitic c=40f
XWc3b c3b vss cparasitic c=40f
XWc4 c4 vss cparasitic c=40f
XWc4b c4b vss cparasitic c=40f
XWf0 f0 vss cparasitic c=40f
XWf0b f0b vss cparasitic c=40f
XWf1 f1 vss cparasitic c=40f
XWf1b f1b vss cparasitic c=40f
XWf2 f2 vss cparasitic c=40f
XWf2b f2b vss cparasitic c=40f
XWf3 f3 vss cparasitic c=40f
XWf3b f3b vss cparasitic c=40f
XWf4 f4 vss cparasitic c=40f
XWf4b f4b vss cparasitic c=40f
XWbias_on bias_on vss cparasitic c=40f
XWbias_onb bias_onb vss cparasitic c=40f
XWbuf_on buf_on vss cparasitic c=80f
XWbuf_onb buf_onb vss cparasitic c=80f
XWtrack track vss cparasitic c=20f
XWtrackb trackb vss cparasitic c=20f
XWbias_ok bias_ok vss cparasitic c=30f

* COARSE TAPS
* About 200 um from each tap to its tree.
XWt1 t1 vss cparasitic c=20f
XWt2 t2 vss cparasitic c=20f
XWt3 t3 vss cparasitic c=20f
XWt4 t4 vss cparasitic c=20f
XWt5 t5 vss cparasitic c=20f
XWt6 t6 vss cparasitic c=20f
XWt7 t7 vss cparasitic c=20f
XWt8 t8 vss cparasitic c=20f
XWt9 t9 vss cparasitic c=20f
XWt10 t10 vss cparasitic c=20f
XWt11 t11 vss cparasitic c=20f
XWt12 t12 vss cparasitic c=20f
XWt13 t13 vss cparasitic c=20f
XWt14 t14 vss cparasitic c=20f
XWt15 t15 vss cparasitic c=20f
XWt16 t16 vss cparasitic c=20f
XWt17 t17 vss cparasitic c=20f
XWt18 t18 vss cparasitic c=20f
XWt19 t19 vss cparasitic c=20f
XWt20 t20 vss cparasitic c=20f
XWt21 t21 vss cparasitic c=20f
XWt22 t22 vss cparasitic c=20f
XWt23 t23 vss cparasitic c=20f
XWt24 t24 vss cparasitic c=20f
XWt25 t25 vss cparasitic c=20f
XWt26 t26 vss cparasitic c=20f
XWt27 t27 vss cparasitic c=20f
XWt28 t28 vss cparasitic c=20f
XWt29 t29 vss cparasitic c=20f
XWt30 t30 vss cparasitic c=20f
XWt31 t31 vss cparasitic c=20f
.ends dac_core
