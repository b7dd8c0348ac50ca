level shifter switching into the tree gate lines
* AVDD rises over 1 us with DVDD up and the inputs low, so the latches start
* in a known state. The inputs rise at 3 us and fall at 8 us; idle current is
* averaged in each state once the edges have settled.

* SUPPLIES
* The trees' wells and static code lines have their own AVDD source, so
* Vavdd carries the shifters' current alone.
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vload avdd_load 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

* INPUTS
Vdrive drive 0 pwl(0 0 3u 0 3.001u {dvdd} 8u {dvdd} 8.001u 0)
Rdrive drive in 1k
Rdrive_low drive in_low 1k
Rdrive_high drive in_high 1k
Rdrive_wire drive in_wire 1k

* REFERENCES AND COARSE STRING
Vreftop reftop_source 0 1.424
Rreftop reftop_source t32 20
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source t0 20
Xstring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 coarse_string

* COARSE LINE
* c0 is the heaviest line: the sixteen first-level muxes of tree_even on the
* real taps, the root of tree_fine and the wire estimate of the top level.
Xdut in out outb 0 dvdd avdd 0 level_shifter
Vsense out line 0
Xeven t0 t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 line outb 0 avdd_load 0 avdd_load 0 avdd_load 0 avdd_load even_out avdd_load 0 tree_even
Xroot t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 t16 0 avdd_load 0 avdd_load 0 avdd_load 0 avdd_load 0 avdd_load line outb root_out avdd_load 0 tree_fine
XWline line 0 cparasitic c=60f
XWlineb outb 0 cparasitic c=60f

* FINE LINES
* f0 reaches thirty-two muxes of tree_fine. Its taps span one coarse segment,
* taken at the bottom and at the top of the string.
Xdut_low in_low out_low outb_low 0 dvdd avdd 0 level_shifter
Vsense_low out_low line_low 0
Xfine_low t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 line_low outb_low 0 avdd_load 0 avdd_load 0 avdd_load 0 avdd_load 0 avdd_load fine_low avdd_load 0 tree_fine
XWlow line_low 0 cparasitic c=40f
XWlowb outb_low 0 cparasitic c=40f
Xdut_high in_high out_high outb_high 0 dvdd avdd 0 level_shifter
Xfine_high t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 t31 out_high outb_high 0 avdd_load 0 avdd_load 0 avdd_load 0 avdd_load 0 avdd_load fine_high avdd_load 0 tree_fine
XWhigh out_high 0 cparasitic c=40f
XWhighb outb_high 0 cparasitic c=40f

* WIRE-ONLY LINE
* The lightest line, such as f4 or track, is mostly wire.
Xdut_wire in_wire out_wire outb_wire 0 dvdd avdd 0 level_shifter
XWwire out_wire 0 cparasitic c=40f
XWwireb outb_wire 0 cparasitic c=40f

.options method=gear reltol=1e-4
.control
save v(in) v(out) v(outb) v(out_low) v(outb_low) v(out_high) v(outb_high) v(out_wire) v(outb_wire)
+ v(avdd) v(dvdd) i(vavdd) i(vsense) i(vsense_low)
tran 0.05n 13u 0 20n
let dvdd_end = v(dvdd)[length(v(dvdd)) - 1]
let avdd_end = v(avdd)[length(v(avdd)) - 1]
let half_dvdd = dvdd_end / 2
let half_avdd = avdd_end / 2

* CROSSINGS
meas tran t_in_rise when v(in)=half_dvdd rise=1
meas tran t_in_fall when v(in)=half_dvdd fall=1 from=7u
meas tran t_out_rise when v(out)=half_avdd rise=1 from=2u
meas tran t_outb_fall when v(outb)=half_avdd fall=1 from=2u
meas tran t_out_fall when v(out)=half_avdd fall=1 from=7u
meas tran t_outb_rise when v(outb)=half_avdd rise=1 from=7u
meas tran t_low_rise when v(out_low)=half_avdd rise=1 from=2u
meas tran t_lowb_fall when v(outb_low)=half_avdd fall=1 from=2u
meas tran t_low_fall when v(out_low)=half_avdd fall=1 from=7u
meas tran t_lowb_rise when v(outb_low)=half_avdd rise=1 from=7u
meas tran t_high_rise when v(out_high)=half_avdd rise=1 from=2u
meas tran t_highb_fall when v(outb_high)=half_avdd fall=1 from=2u
meas tran t_high_fall when v(out_high)=half_avdd fall=1 from=7u
meas tran t_highb_rise when v(outb_high)=half_avdd rise=1 from=7u
meas tran t_wire_rise when v(out_wire)=half_avdd rise=1 from=2u
meas tran t_wireb_fall when v(outb_wire)=half_avdd fall=1 from=2u
meas tran t_wire_fall when v(out_wire)=half_avdd fall=1 from=7u
meas tran t_wireb_rise when v(outb_wire)=half_avdd rise=1 from=7u

* LINE CHARGE
meas tran q_line integ i(vsense) from=2.9u to=3.5u
meas tran q_low integ i(vsense_low) from=2.9u to=3.5u

* IDLE
* Four shifters share Vavdd.
meas tran i_high avg i(vavdd) from=5u to=8u
meas tran i_low avg i(vavdd) from=10u to=13u
meas tran out_high min v(out) from=5u to=8u
meas tran out_low max v(out) from=10u to=13u

let delay_rise_ns = 1e9 * (t_out_rise - t_in_rise)
let delay_fall_ns = 1e9 * (t_out_fall - t_in_fall)
let delay_outb_fall_ns = 1e9 * (t_outb_fall - t_in_rise)
let delay_outb_rise_ns = 1e9 * (t_outb_rise - t_in_fall)
let skew_rise_ns = 1e9 * (t_out_rise - t_outb_fall)
let skew_fall_ns = 1e9 * (t_out_fall - t_outb_rise)
let skew_low_rise_ns = 1e9 * (t_low_rise - t_lowb_fall)
let skew_low_fall_ns = 1e9 * (t_low_fall - t_lowb_rise)
let skew_high_rise_ns = 1e9 * (t_high_rise - t_highb_fall)
let skew_high_fall_ns = 1e9 * (t_high_fall - t_highb_rise)
let skew_wire_rise_ns = 1e9 * (t_wire_rise - t_wireb_fall)
let skew_wire_fall_ns = 1e9 * (t_wire_fall - t_wireb_rise)
let skew_worst_ns = max(abs(skew_rise_ns), abs(skew_fall_ns))
let skew_worst_ns = max(skew_worst_ns, max(abs(skew_low_rise_ns), abs(skew_low_fall_ns)))
let skew_worst_ns = max(skew_worst_ns, max(abs(skew_high_rise_ns), abs(skew_high_fall_ns)))
let skew_worst_ns = max(skew_worst_ns, max(abs(skew_wire_rise_ns), abs(skew_wire_fall_ns)))
let cline_coarse_pf = 1e12 * q_line / avdd_end
let cline_fine_pf = 1e12 * q_low / avdd_end
let iavdd_high_na = -1e9 * i_high / 4
let iavdd_low_na = -1e9 * i_low / 4
let out_swing_v = out_high - out_low
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "skew_rise_ns = $&skew_rise_ns"
echo "skew_fall_ns = $&skew_fall_ns"
echo "skew_low_rise_ns = $&skew_low_rise_ns"
echo "skew_low_fall_ns = $&skew_low_fall_ns"
echo "skew_high_rise_ns = $&skew_high_rise_ns"
echo "skew_high_fall_ns = $&skew_high_fall_ns"
echo "skew_wire_rise_ns = $&skew_wire_rise_ns"
echo "skew_wire_fall_ns = $&skew_wire_fall_ns"
echo "skew_worst_ns = $&skew_worst_ns"
echo "cline_coarse_pf = $&cline_coarse_pf"
echo "cline_fine_pf = $&cline_fine_pf"
echo "iavdd_high_na = $&iavdd_high_na"
echo "iavdd_low_na = $&iavdd_low_na"
echo "out_swing_v = $&out_swing_v"
.endc
.end
