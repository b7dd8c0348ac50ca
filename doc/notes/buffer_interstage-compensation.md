# Interstage buffer: compensation at the cascode source

Cc (XCC, 120 x 120 um of cap_cmim, about 22 pF) runs from out to s1, the source of the output-side cascode XM4C in the load. The cascode carries the compensation current into n1, so n1 itself carries no Miller charge and swings quickly at both ends of a slew (see the overshoot note). No feedforward path through Cc reaches n1 directly, so there is no right half-plane zero to cancel and no nulling resistor. The phase margin then no longer depends on how Rz and 1/gm5 track each other across corners.

Loop gain from buffer_interstage_ac (`make buffer_interstage`, recorded in runs/buffer_interstage.txt, schematic), with the buffer biased from the bias block and loaded by 32 kOhm and 1.5 pF:

| Corner | GBW, PM (ideal source) | GBW, PM (3.2 kOhm source) |
|---|---|---|
| tt | 5.14 MHz, 98.0 deg | 4.96 MHz, 90.3 deg |
| ss_cold | 4.52 MHz, 100.8 deg | 4.38 MHz, 93.6 deg |
| ff_hot | 5.91 MHz, 92.0 deg | 5.67 MHz, 83.5 deg |

The GBW spread is 1.31, and the intrinsic margin at ff_hot is above the 80 degree target. With the ideal 5 uA bias of the first block benches and the first cascode sizes, the same bench gave 4.31 to 5.30 MHz and at least 101 degrees from an ideal source.

## Nulling resistor, removed

The first cut returned Cc to n1 through a nulling resistor Rz. The mirror pole (about 11 MHz) and the output pole (about 25 MHz with the 70 uA driver) cost about 22 degrees at a 4.5 MHz GBW, so Rz was made a little larger than 1/gm5 to place a left half-plane zero near 2 x GBW. That zero sits at 1/(Cc (Rz - 1/gm5)), so it is set by the difference of two quantities that move in opposite directions across corners. A sweep of the rppd length (w = 2 um) on a parameterised copy of the loop-gain bench with an ideal 5 uA bias gave:

| Rz length | tt GBW, PM | ff_hot GBW, PM | ss_cold GBW, PM |
|---|---|---|---|
| 10 um | 4.59 MHz, 66 deg | 4.19 MHz, 55 deg | 4.94 MHz, 76 deg |
| 14 um | 4.74 MHz, 84 deg | 4.10 MHz, 69 deg | 5.64 MHz, 98 deg |
| 15 um | 4.86 MHz, 88 deg | 4.11 MHz, 72 deg | 6.06 MHz, 104 deg |
| 16 um | 5.01 MHz, 93 deg | 4.13 MHz, 75 deg | 6.65 MHz, 109 deg |
| 18 um | 5.49 MHz, 101 deg | 4.22 MHz, 82 deg | 8.68 MHz, 116 deg |

No length met 80 degrees at ff_hot and kept GBW within 4 to 6 MHz at all three corners. The resistor was removed when Cc moved to s1 for large-signal settling.

As built: [buffer_interstage](buffer_interstage.md).
