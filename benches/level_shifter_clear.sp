level shifter clear
* Three shifters on their own AVDD sources, each powered up over 1 us:
*   held, DVDD up; the clear is high while the input is high, released with
*     the input high, then raised and released again with the input low
*   absent, DVDD and the input at 0, the clear rising with AVDD
*   collapse, latch set, then DVDD and the input fall to 0 and the clear rises

* HELD
Vavdd_held avdd_held 0 pwl(0 0 1u {vdd})
Vdvdd_held dvdd_held 0 {dvdd}
Vdrive_held drive_held 0 pwl(0 0 2u 0 2.001u {dvdd} 6u {dvdd} 6.001u 0)
Rdrive_held drive_held in_held 1k
Vclr_held clr_held 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
Xheld in_held out_held outb_held clr_held dvdd_held avdd_held 0 level_shifter
Cout_held out_held 0 2p
Coutb_held outb_held 0 2p

* DVDD ABSENT
Vavdd_absent avdd_absent 0 pwl(0 0 1u {vdd})
Rdrive_absent in_absent 0 1k
Xabsent in_absent out_absent outb_absent avdd_absent 0 avdd_absent 0 level_shifter
Cout_absent out_absent 0 2p
Coutb_absent outb_absent 0 2p

* DVDD COLLAPSE
Vavdd_collapse avdd_collapse 0 pwl(0 0 1u {vdd})
Vdvdd_collapse dvdd_collapse 0 pwl(0 {dvdd} 4u {dvdd} 5u 0)
Vdrive_collapse drive_collapse 0 pwl(0 0 2u 0 2.001u {dvdd} 4u {dvdd} 5u 0)
Rdrive_collapse drive_collapse in_collapse 1k
Vclr_collapse clr_collapse 0 pwl(0 0 6u 0 6.1u {vdd})
Xcollapse in_collapse out_collapse outb_collapse clr_collapse dvdd_collapse avdd_collapse 0 level_shifter
Cout_collapse out_collapse 0 2p
Coutb_collapse outb_collapse 0 2p

.options method=gear reltol=1e-4
.control
save v(out_held) v(out_absent) v(outb_absent) v(out_collapse) v(outb_collapse) i(vavdd_absent)
tran 1n 12u 0 20n
meas tran held_in_high max v(out_held) from=2.1u to=4u
meas tran held_released min v(out_held) from=4.2u to=6u
meas tran held_in_low max v(out_held) from=6.2u to=12u
meas tran absent_out max v(out_absent) from=1.1u to=12u
meas tran absent_outb min v(outb_absent) from=2u to=12u
meas tran i_absent avg i(vavdd_absent) from=4u to=12u
meas tran collapse_set min v(out_collapse) from=2.1u to=5.5u
meas tran collapse_out max v(out_collapse) from=6.2u to=12u
meas tran collapse_outb min v(outb_collapse) from=6.2u to=12u
let iavdd_absent_na = -1e9 * i_absent
echo "out_clear_in_high_v = $&held_in_high"
echo "out_released_in_high_v = $&held_released"
echo "out_released_in_low_v = $&held_in_low"
echo "out_dvdd_absent_v = $&absent_out"
echo "outb_dvdd_absent_v = $&absent_outb"
echo "iavdd_dvdd_absent_na = $&iavdd_absent_na"
echo "out_before_collapse_v = $&collapse_set"
echo "out_after_collapse_v = $&collapse_out"
echo "outb_after_collapse_v = $&collapse_outb"
.endc
.end
