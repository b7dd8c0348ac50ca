korladder stability, loop gain of each buffer in place
* Each buffer keeps its real source (coarse string and tree, or fine string
* and tree) and its real load; the loop is broken at its inverting input by a
* series source. Coarse codes 15 and 16 put the taps mid-string, where the
* source impedance is highest; 0 and 31 are the ends.

* SUPPLIES AND REFERENCES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* CODE AND ENABLES AT AVDD LEVEL
* The fine code is held at 16; csel selects the coarse code. Every line
* reaches its gates through 1 kOhm, about the on-resistance of a level
* shifter's output stage, so the bench holds no gate at AC ground.
Vcsel csel 0 15
Bc0 c0_source 0 V = {vdd} * (floor((v(csel) + 0.5) / 1) - 2 * floor((v(csel) + 0.5) / 2))
Bc1 c1_source 0 V = {vdd} * (floor((v(csel) + 0.5) / 2) - 2 * floor((v(csel) + 0.5) / 4))
Bc2 c2_source 0 V = {vdd} * (floor((v(csel) + 0.5) / 4) - 2 * floor((v(csel) + 0.5) / 8))
Bc3 c3_source 0 V = {vdd} * (floor((v(csel) + 0.5) / 8) - 2 * floor((v(csel) + 0.5) / 16))
Bc4 c4_source 0 V = {vdd} * (floor((v(csel) + 0.5) / 16) - 2 * floor((v(csel) + 0.5) / 32))
Bc0b c0b_source 0 V = {vdd} - v(c0_source)
Bc1b c1b_source 0 V = {vdd} - v(c1_source)
Bc2b c2b_source 0 V = {vdd} - v(c2_source)
Bc3b c3b_source 0 V = {vdd} - v(c3_source)
Bc4b c4b_source 0 V = {vdd} - v(c4_source)
Vf0 f0_source 0 0
Vf1 f1_source 0 0
Vf2 f2_source 0 0
Vf3 f3_source 0 0
Vf4 f4_source 0 {vdd}
Vf0b f0b_source 0 {vdd}
Vf1b f1b_source 0 {vdd}
Vf2b f2b_source 0 {vdd}
Vf3b f3b_source 0 {vdd}
Vf4b f4b_source 0 0
Ven en_source 0 {vdd}
Venb enb_source 0 0
Rc0 c0_source c0 1k
Rc1 c1_source c1 1k
Rc2 c2_source c2 1k
Rc3 c3_source c3 1k
Rc4 c4_source c4 1k
Rc0b c0b_source c0b 1k
Rc1b c1b_source c1b 1k
Rc2b c2b_source c2b 1k
Rc3b c3b_source c3b 1k
Rc4b c4b_source c4b 1k
Rf0 f0_source f0 1k
Rf1 f1_source f1 1k
Rf2 f2_source f2 1k
Rf3 f3_source f3 1k
Rf4 f4_source f4 1k
Rf0b f0b_source f0b 1k
Rf1b f1b_source f1b 1k
Rf2b f2b_source f2b 1k
Rf3b f3b_source f3b 1k
Rf4b f4b_source f4b 1k
Ren en_source en 1k
Renb enb_source enb 1k

* SIGNAL PATH
Xcoarse refbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 reftop 0 coarse_string
Xtree_even refbot t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 reftop c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b ineven avdd 0 tree_even
Xtree_odd t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 c1 c1b c2 c2b c3 c3b c4 c4b inodd avdd 0 tree_odd
Xbuffer_even ineven fb_even n0 ib_even en enb avdd 0 buffer_interstage
Xbuffer_odd inodd fb_odd n32 ib_odd en enb avdd 0 buffer_interstage
Xstring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 0 fine_string
Xtree_fine n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32
+ f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b c0 c0b fine_out avdd 0 tree_fine
Xbuffer_out fine_out fb_out vout ib_out en enb avdd 0 buffer_output
Xbias en enb reftop ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
Cload vout 0 2p
Cbias_ok bias_ok 0 5f

* WIRE LOAD ESTIMATES, AS IN THE TOP NETLIST
XWineven ineven 0 cparasitic c=30f
XWinodd inodd 0 cparasitic c=30f
* n0 and n32 carry the wiring of the drawn fine core, 0.62 pF each in its
* extraction, since the loops are broken inside the core.
XWn0 n0 0 cparasitic c=620f
XWn32 n32 0 cparasitic c=620f
XWfine_out fine_out 0 cparasitic c=30f
XWvout vout 0 cparasitic c=60f
XWt1 t1 0 cparasitic c=20f
XWt2 t2 0 cparasitic c=20f
XWt3 t3 0 cparasitic c=20f
XWt4 t4 0 cparasitic c=20f
XWt5 t5 0 cparasitic c=20f
XWt6 t6 0 cparasitic c=20f
XWt7 t7 0 cparasitic c=20f
XWt8 t8 0 cparasitic c=20f
XWt9 t9 0 cparasitic c=20f
XWt10 t10 0 cparasitic c=20f
XWt11 t11 0 cparasitic c=20f
XWt12 t12 0 cparasitic c=20f
XWt13 t13 0 cparasitic c=20f
XWt14 t14 0 cparasitic c=20f
XWt15 t15 0 cparasitic c=20f
XWt16 t16 0 cparasitic c=20f
XWt17 t17 0 cparasitic c=20f
XWt18 t18 0 cparasitic c=20f
XWt19 t19 0 cparasitic c=20f
XWt20 t20 0 cparasitic c=20f
XWt21 t21 0 cparasitic c=20f
XWt22 t22 0 cparasitic c=20f
XWt23 t23 0 cparasitic c=20f
XWt24 t24 0 cparasitic c=20f
XWt25 t25 0 cparasitic c=20f
XWt26 t26 0 cparasitic c=20f
XWt27 t27 0 cparasitic c=20f
XWt28 t28 0 cparasitic c=20f
XWt29 t29 0 cparasitic c=20f
XWt30 t30 0 cparasitic c=20f
XWt31 t31 0 cparasitic c=20f

* LOOP BREAKS
Vloop_even fb_even n0 dc 0 ac 0
Vloop_odd fb_odd n32 dc 0 ac 0
Vloop_out fb_out vout dc 0 ac 0

* Newton loses the bias core at fs, -40 C and the bias guard at ff, 3.6 V,
* -40 C unless they start near the running state.
.nodeset v(xbias.ng)=0.67 v(xbias.rs)=0.052 v(xbias.hg)={vdd} v(xbias.lowb)=0

.control
let pm_even_deg = 360
let pm_odd_deg = 360
let pm_out_deg = 360
let ugf_even_mhz = 0
let ugf_odd_mhz = 0
let ugf_out_mhz = 0
foreach coarse 15 16 0 31
  alter vcsel dc = $coarse

  alter @vloop_even[acmag] = 1
  alter @vloop_odd[acmag] = 0
  alter @vloop_out[acmag] = 0
  ac dec 40 1k 1g
  let loop = -v(n0) / v(fb_even)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac cross_phase find loop_phase at = crossing
  let margin = 180 + cross_phase
  echo "pm_even_c$coarse = $&margin"
  if margin < pm_even_deg
    let pm_even_deg = margin
    let ugf_even_mhz = crossing / 1e6
  end

  alter @vloop_even[acmag] = 0
  alter @vloop_odd[acmag] = 1
  ac dec 40 1k 1g
  let loop = -v(n32) / v(fb_odd)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac cross_phase find loop_phase at = crossing
  let margin = 180 + cross_phase
  echo "pm_odd_c$coarse = $&margin"
  if margin < pm_odd_deg
    let pm_odd_deg = margin
    let ugf_odd_mhz = crossing / 1e6
  end

  alter @vloop_odd[acmag] = 0
  alter @vloop_out[acmag] = 1
  ac dec 40 1k 1g
  let loop = -v(vout) / v(fb_out)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac cross_phase find loop_phase at = crossing
  let margin = 180 + cross_phase
  echo "pm_out_c$coarse = $&margin"
  if margin < pm_out_deg
    let pm_out_deg = margin
    let ugf_out_mhz = crossing / 1e6
  end
end
echo "pm_even_deg = $&pm_even_deg"
echo "pm_odd_deg = $&pm_odd_deg"
echo "pm_out_deg = $&pm_out_deg"
echo "ugf_even_mhz = $&ugf_even_mhz"
echo "ugf_odd_mhz = $&ugf_odd_mhz"
echo "ugf_out_mhz = $&ugf_out_mhz"
.endc
.end
