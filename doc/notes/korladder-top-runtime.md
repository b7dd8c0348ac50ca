# Top bench run time

The top bench runs the whole circuit with the sequencer in d_cosim for 20.5 us: two wakes, the code list 0, 1023, 512, 511, 31, 32, 33, 992, 341, 682 at 1 MS/s, and the code change inside the second wake. With the first cut's options a single run took 1039 s at ss_cold and 586 s at tt, well over the 8 minutes that CI allows for it.

## Where the time went

The waveform file of a tt run held 35 000 to 39 000 time points, about 90 for each 50 ns clock period. We counted them by phase of the clock:

- About 23 points followed each clock edge. CLK reached the sequencer through 1 kOhm into a 5 fF pin capacitor, a 5 ps pole, and at both corners of every 1 ns edge the step control started again from 1 to 3 ps and doubled its way back up.
- Between edges the 2 ns maximum step set most of the rest.
- The steps that follow a code change (level shifters, trees and buffers moving) are set by the truncation error and are the part that the rows need.

## Changes

- The maximum step is 25 ns, half a clock period. The breakpoints of the clock and PWL sources put steps on every edge, and the truncation error sets them in between.
- `.options klu` selects the KLU solver.
- CLK and EN carry no pin capacitor, like the code pins. This moves no edge by more than 5 ps.
- The run ends at 20.5 us in place of 21.5 us. The wake extractor reads no further than one clock cycle after the second READY, which comes before 19.8 us at every corner.
- Only the vectors that the extractor and the measures read are saved. buf_en and the code number were added for the check of the second wake.

We also tried `set xtrtol=7`, which puts back the truncation tolerance that XSPICE cuts from 7 to 1. It took another third off the run, but the run then stopped with a timestep too small at bias_onb at 17.127 us, when the second wake releases the bias, at tt and at ff_hot. It is not used.

## Accuracy

Both option sets were run by hand with ngspice on the same netlists (schematic, copies of the decks that `signoff sim signoff/korladder.toml top --corner C` wrote at the time), and both waveforms were read by the new wake extractor. The first-cut rows keep the new code change and stop time, so only the solver, the maximum step and the pin capacitors differ.

| Corner | Options | Wall time (s) | Time points | iavdd_ua | error_max_lsb | wake_us | ready_margin_ns |
|---|---|---|---|---|---|---|---|
| tt | first cut | 586 | 35 634 | 545.57 | 0.0434 | 2.5994 | 539.7 |
| tt | new | 264 | 18 833 | 545.57 | 0.0434 | 2.5995 | 540.0 |
| ss_cold | first cut | 1039 | 36 472 | 401.41 | 0.0158 | 2.7496 | 292.4 |
| ss_cold | new | 310 | 19 925 | 401.41 | 0.0158 | 2.7495 | 292.8 |

The figures agree to within 0.5 ns of READY margin and 0.0001 us of wake time. KLU prints a singular-matrix warning on an internal noise node of a PSP device at the start of the ss_cold run and recovers by gmin stepping. The operating point and every figure are as with the default solver.

## Result

One run of the bench through signoff, timed with /usr/bin/time, on the netlists of the time, in which fine_core was the one extracted by Magic and the bias was being changed. The figures therefore differ from those of the table above. The machine ran about nine simulations on eight cores at the time.

| Corner | Wall time (s) | wake_us | ready_margin_ns | error_max_lsb | iavdd_ua |
|---|---|---|---|---|---|
| tt | 369 | 2.4995 | 556.6 | 0.0434 | 544.9 |
| ss_cold | 395 | 2.5995 | 329.9 | 0.0321 | 400.9 |
| ff_hot | 321 | 2.4995 | 700.7 | 0.2361 | 785.3 |

The active current is a row at tt alone, and the figures at the other corners are printed for reference only.

As built: [korladder](../../README.md).
