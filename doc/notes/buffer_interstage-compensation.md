# Interstage buffer: phase margin and the nulling resistor

The mirror pole (about 11 MHz) and the output pole (about 25 MHz with the 70 uA driver) together cost about 22 degrees at a 4.5 MHz GBW. With Rz equal to 1/gm5 the intrinsic margin is therefore only about 67 degrees at tt. We make Rz a little larger than 1/gm5, so the nulling zero lands in the left half-plane near 2 x GBW and returns some of that phase.

The zero sits at 1/(Cc (Rz - 1/gm5)), so the difference of two quantities that move in opposite directions across corners sets it. At ss_cold, rppd is high (wcs) and gm5 is high (cold), so the lead grows and the gain plateau above the zero lifts the crossover. At ff_hot the reverse happens. A sweep of the rppd length (w = 2 um) on a parameterised copy of the loop-gain bench gave:

| Rz length | tt GBW, PM | ff_hot GBW, PM | ss_cold GBW, PM |
|---|---|---|---|
| 10 um | 4.59 MHz, 66 deg | 4.19 MHz, 55 deg | 4.94 MHz, 76 deg |
| 14 um | 4.74 MHz, 84 deg | 4.10 MHz, 69 deg | 5.64 MHz, 98 deg |
| 15 um | 4.86 MHz, 88 deg | 4.11 MHz, 72 deg | 6.06 MHz, 104 deg |
| 16 um | 5.01 MHz, 93 deg | 4.13 MHz, 75 deg | 6.65 MHz, 109 deg |
| 18 um | 5.49 MHz, 101 deg | 4.22 MHz, 82 deg | 8.68 MHz, 116 deg |

The 15 um point keeps GBW within 4 to 6 MHz (spread 1.47) and is the chosen one. The intrinsic margin at ff_hot is 72 degrees against the 80 degree target. No length meets both targets at all three corners with an ideal 5 uA bias. The constant-gm bias scales gm5 with its own rppd, so Rz x gm5 should track better in the full circuit. That has to be shown with the bias block in place.

## Cascode compensation

The nulling resistor has since been removed. Cc now returns to the source s1 of the output-side cascode in the load (XM4C), which carries its current into n1. This was done for large-signal settling (see the overshoot note), and it also removes the Rz x gm5 tracking problem, since no zero has to be placed. Loop gain from interstage_ac with Cc unchanged at 120 um x 120 um:

| Corner | GBW, PM (ideal source) | GBW, PM (3.2 kOhm source) |
|---|---|---|
| tt | 4.87 MHz, 105 deg | 4.72 MHz, 98 deg |
| ss_cold | 5.30 MHz, 109 deg | 5.07 MHz, 100 deg |
| ff_hot | 4.31 MHz, 101 deg | 4.23 MHz, 95 deg |

GBW spread is 1.23 and the intrinsic margin at ff_hot now meets 80 degrees. These figures include the adaptive pull-up described in the slew note.
