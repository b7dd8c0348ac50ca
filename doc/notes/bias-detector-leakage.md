# Detector leakage in power-down

## Problem
The divider and the comparators of the supply detector must draw under 1 nA with EN low. The first cut (switch XMV1 at 8 / 1 um, XMH with its bulk on AVDD) drew 0.96 nA at ff_hot, too close to the limit.

## Measurement
We took the netlist that `signoff sim runs/blocks.toml bias_detector --corner ff_hot` wrote and put the supply pins of four groups on their own 0 V meters: the divider (XMV1, XMH), the AVDD comparator with its presets (XMC1 to XMC7, XMD5, XMD6), the REFTOP check (XMQ1 to XMQ7, XMD7, XMD8) and the slew check (XMM1 to XMM5, XMD9). The bench holds AVDD at 3.6 V with EN low for 300 us and averages the last 100 us. It was run by hand with ngspice on that copy and is not one of the recorded benches.

| Group | First cut (nA) |
|---|---|
| Divider | 0.589 |
| AVDD comparator | 0.212 |
| REFTOP check | 0.128 |
| Slew check | 0.035 |
| Sum | 0.964 |

The divider's current is the leakage of the off switch plus the junctions of XMH, both reverse-biased by AVDD and both draining through the 1.3 MOhm to VSS.

## Fix
We tried the divider alone in the same bench:

| XMV1 (um) | XMH bulk | Divider (nA) |
|---|---|---|
| 8 / 1 | AVDD | 0.589 |
| 8 / 2 | AVDD | 0.491 |
| 4 / 1 | AVDD | 0.403 |
| 8 / 1 | v36 | 0.377 |
| 8 / 2 | v36 | 0.279 |
| 4 / 1 | v36 | 0.191 |
| 4 / 2 | v36 | 0.140 |

XMH now sits in a well of its own tied to v36. Its source is one unit (about 75 mV) below v36 when it is off, so the junction stays reverse-biased in operation. XMV1 is 4 / 1 um. Doubling L as well would save another 50 pA, but it would double the switch drop, which is about 0.2 % of AVDD and moves the threshold with it.

## Result
The divider now draws 0.19 nA at ff_hot and the four groups about 0.57 nA. The thresholds moved up by 4.4 mV (2.7047 to 2.7091 V rising at ff_hot) and still spread by under 4 mV over the corners and crossings (runs/bias.txt, runs/crossings.txt). The bias_detector bench prints the whole block's power-down current (6.04 nA at ff_hot, most of it the core and its output mirrors), and also the divider's share, from v36 over the nominal 1.3 MOhm (0.17 nA).

The whole circuit's power-down current at ff_hot read 170.3 nA (`signoff sim signoff/korladder.toml powerdown --corner ff_hot`, limit 200 nA) against 152.5 nA recorded before the new detector and the track shifter. The bias block accounts for about 6 nA of it, against 4.7 nA for the earlier block in the start-up bench ([bias power-down](bias-powerdown.md)). The rest of the rise has not been traced to a block.

As built: [bias](bias.md).
