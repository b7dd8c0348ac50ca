level shifter switching into a 2 pF gate line
* AVDD rises over 1 us with DVDD up and the input low, so the latch starts in
* a known state. The input rises at 3 us and falls at 8 us; idle current is
* averaged in each state once the edges have settled.

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

* INPUT
Vdrive drive 0 pwl(0 0 3u 0 3.001u {dvdd} 8u {dvdd} 8.001u 0)
Rdrive drive in 1k

* SHIFTER AND ITS LOAD
Xdut in out outb 0 dvdd avdd 0 level_shifter
Cout out 0 2p
Coutb outb 0 2p

.options method=gear reltol=1e-4
.control
save v(in) v(out) v(outb) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 0.2n 13u 0 20n
let dvdd_end = v(dvdd)[length(v(dvdd)) - 1]
let avdd_end = v(avdd)[length(v(avdd)) - 1]
let half_dvdd = dvdd_end / 2
let half_avdd = avdd_end / 2
meas tran t_in_rise when v(in)=half_dvdd rise=1
meas tran t_out_rise when v(out)=half_avdd rise=1 from=2u
meas tran t_outb_fall when v(outb)=half_avdd fall=1 from=2u
meas tran t_in_fall when v(in)=half_dvdd fall=1 from=7u
meas tran t_out_fall when v(out)=half_avdd fall=1 from=7u
meas tran t_outb_rise when v(outb)=half_avdd rise=1 from=7u
meas tran i_high avg i(vavdd) from=5u to=8u
meas tran i_low avg i(vavdd) from=10u to=13u
meas tran out_high min v(out) from=5u to=8u
meas tran out_low max v(out) from=10u to=13u
let delay_rise_ns = 1e9 * (t_out_rise - t_in_rise)
let delay_fall_ns = 1e9 * (t_out_fall - t_in_fall)
let delay_outb_fall_ns = 1e9 * (t_outb_fall - t_in_rise)
let delay_outb_rise_ns = 1e9 * (t_outb_rise - t_in_fall)
let iavdd_high_na = -1e9 * i_high
let iavdd_low_na = -1e9 * i_low
let out_swing_v = out_high - out_low
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "iavdd_high_na = $&iavdd_high_na"
echo "iavdd_low_na = $&iavdd_low_na"
echo "out_swing_v = $&out_swing_v"
.endc
.end
