korladder deglitch hold: charge left on the held node by the switch
* Three copies hold 0.432, 0.912 and 1.420 V. Each takes its input through
* about 4 kOhm of rppd and 100 fF, standing for the fine string's tap and the
* fine tree, and drives the output buffer as a follower into 2 pF. Each
* switch is driven by its own level shifter from a DVDD-level trackb pulse:
* open at 1 us, closed again at 1.25 us as the sequencer does at 20 MHz.
* With 1 pF on the input the charge left on the held node read five times
* lower than in the whole circuit, where the fine tree's output is light.

* SUPPLIES AND ENABLES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Von on 0 {vdd}
Voff off 0 0
Xbias on off reftop ib_low ib_mid ib_high bias_ok dvdd avdd 0 bias
Cbias_ok bias_ok 0 5f

* TRACKB
Vtrackb trackb_source 0 pwl(0 0 1u 0 1.001u {dvdd} 1.25u {dvdd} 1.251u 0)
Rtrackb trackb_source trackb 1k

* LOW
Vin_low source_low 0 0.432
XRs_low source_low in_low 0 rppd w=2u l=30.7u
XWin_low in_low 0 cparasitic c=100f
XL_low trackb trackb_low track_low 0 dvdd avdd 0 level_shifter
Xhold_low in_low held_low track_low trackb_low avdd 0 deglitch
XWheld_low held_low 0 cparasitic c=20f
Xout_low held_low vout_low vout_low ib_low on off avdd 0 buffer_output
Cload_low vout_low 0 2p

* MID
Vin_mid source_mid 0 0.912
XRs_mid source_mid in_mid 0 rppd w=2u l=30.7u
XWin_mid in_mid 0 cparasitic c=100f
XL_mid trackb trackb_mid track_mid 0 dvdd avdd 0 level_shifter
Xhold_mid in_mid held_mid track_mid trackb_mid avdd 0 deglitch
XWheld_mid held_mid 0 cparasitic c=20f
Xout_mid held_mid vout_mid vout_mid ib_mid on off avdd 0 buffer_output
Cload_mid vout_mid 0 2p

* HIGH
Vin_high source_high 0 1.420
XRs_high source_high in_high 0 rppd w=2u l=30.7u
XWin_high in_high 0 cparasitic c=100f
XL_high trackb trackb_high track_high 0 dvdd avdd 0 level_shifter
Xhold_high in_high held_high track_high trackb_high avdd 0 deglitch
XWheld_high held_high 0 cparasitic c=20f
Xout_high held_high vout_high vout_high ib_high on off avdd 0 buffer_output
Cload_high vout_high 0 2p

.options method=gear reltol=1e-5
.control
save v(held_low) v(held_mid) v(held_high)
tran 0.2n 1.5u 0 1n
meas tran before_low find v(held_low) at=0.95u
meas tran during_low find v(held_low) at=1.2u
meas tran after_low find v(held_low) at=1.45u
meas tran before_mid find v(held_mid) at=0.95u
meas tran during_mid find v(held_mid) at=1.2u
meas tran after_mid find v(held_mid) at=1.45u
meas tran before_high find v(held_high) at=0.95u
meas tran during_high find v(held_high) at=1.2u
meas tran after_high find v(held_high) at=1.45u
let step_low_mv = 1e3 * (during_low - before_low)
let step_mid_mv = 1e3 * (during_mid - before_mid)
let step_high_mv = 1e3 * (during_high - before_high)
let back_low_mv = 1e3 * (after_low - before_low)
let back_mid_mv = 1e3 * (after_mid - before_mid)
let back_high_mv = 1e3 * (after_high - before_high)
echo "step_low_mv = $&step_low_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "step_high_mv = $&step_high_mv"
echo "back_low_mv = $&back_low_mv"
echo "back_mid_mv = $&back_mid_mv"
echo "back_high_mv = $&back_high_mv"
.endc
.end
