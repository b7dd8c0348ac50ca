# Level shifter as built

The level shifter moves one DVDD signal into the AVDD domain and drives a gate line of up to 2 pF on both out and outb. Thirteen are placed in the top level, one for each of the ten code bits and one each for bias_en, buf_en and trackb. Their clear comes from the DVDD monitor's hold, so every shifter sits in the off state (out low) while DVDD is absent.

An lv inverter on DVDD (XPI/XNI) makes inb. The latch is the pair of hv pull-downs XNA and XNB, driven by in and inb, against the weak cross-coupled PMOS XPA and XPB. XNC pulls the node b low while clr is high and outweighs XPB with AVDD on its gate, so the latch is forced into the off state whatever in and inb do.

Both outputs are taken from node b alone. b drives one sharp inverter (XP1/XN1) to node x. The true path passes x through an always-on transmission gate (XNT/XPT), which stands in for the complement path's extra inverter, into the output inverter XP2/XN2. The complement path inverts x once more (XP3/XN3) before its output inverter XP4/XN4. Because both paths start from the same edge, the slow pull-up of b through XPB delays out and outb alike. A weak deskew pair of inverters (XPK/XNK and XPL/XNL) from each output back to the other holds the leading output until the lagging one moves.

The true and complement edges must arrive together, because every transmission gate of the trees and of the deglitch hold takes its NMOS gate from one and its PMOS gate from the other, and the two channel charges cancel only if they arrive together. The first cut, with one buffer chain from each latch node, put 2.1 ns between them.

Every hv device that blocks AVDD when off is at least 1 um long. At 0.45 um, drain-induced barrier lowering raises the off current at 3.6 V and 125 C about tenfold.

## Devices

Plan W is printed by `python3 -m korladder.sizing sizing/level_shifter.toml` from the gm/ID tables of `make gmid`. Only the pull-down has a plan line. The other devices are switches driven across the full AVDD swing and are sized by simulation on the tree loads.

| Device | Type | W / L (um) | Plan W (um) | Reason |
|---|---|---|---|---|
| XPI, XNI | lv PMOS, NMOS | 1 and 0.5 / 0.13 | | input inverter on DVDD |
| XNA, XNB | hv NMOS | 4 / 1 | 5.05 | 33 uA with 1.08 V on the gate at ss_cold, about five times the on PMOS |
| XPA, XPB | hv PMOS | 0.5 / 2 | | about 6 uA fully on, a fifth of the pull-down |
| XNC | hv NMOS | 1 / 1 | | clear, outweighs XPB with AVDD on its gate |
| XP1, XN1 | hv PMOS, NMOS | 8 and 3 / 1 | | sharp edge at x for both paths |
| XNT, XPT | hv NMOS, PMOS | 2 and 4 / 0.45 | | always on, delay of one inverter |
| XP3, XN3 | hv PMOS, NMOS | 12 and 3 / 1 | | complement inverter, edges as sharp as the true path's |
| XP2, XN2 and XP4, XN4 | hv PMOS, NMOS | 16 and 6 / 1 | | output stages, the c0 line through mid-rail in about 1.5 ns |
| XPK, XNK and XPL, XNL | hv PMOS, NMOS | 6 and 1.5 / 1 | | deskew pair |

The plan line gives 5.05 um for 33 uA at gm/ID 5.6, while the netlist has 4 um.

## Results

All figures come from `make level_shifter`, recorded in runs/level_shifter.txt, on the schematic. The switch bench drives four shifters: one into the c0 line (the sixteen first-level muxes of tree_even, the root of tree_fine and 60 fF of wire on each output), two into f0 lines of tree_fine at the bottom and top of the string, and one into wire alone. The skew is the time of out's crossing of mid-rail less that of outb, on the c0 line.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| in to out, rising / falling (ns) | level_shifter_switch | 8.22 / 4.56 | 8.66 / 8.09 | 9.19 / 4.15 |
| in to outb, falling / rising (ns) | level_shifter_switch | 8.22 / 4.61 | 8.53 / 8.24 | 9.30 / 4.09 |
| Skew, in rising / in falling (ns) | level_shifter_switch | 0.005 / -0.051 | 0.131 / -0.149 | -0.106 / 0.061 |
| Output swing (V) | level_shifter_switch | 3.3 | 3.0 | 3.6 |
| out with clr high and in high (V) | level_shifter_clear | 0.000 | 0.000 | 0.000 |
| out after clr is released, in high / in low (V) | level_shifter_clear | 3.3 / 0.000 | 3.0 / 0.000 | 3.6 / 0.000 |
| out / outb with DVDD absent (V) | level_shifter_clear | 0.000 / 3.3 | 0.000 / 3.0 | 0.000 / 3.6 |
| AVDD current with DVDD absent (nA) | level_shifter_clear | 0.0067 | 0.00003 | 1.87 |
| out before / after a DVDD collapse (V) | level_shifter_clear | 3.3 / 0.000 | 3.0 / 0.000 | 3.6 / 0.000 |

Every out reading shown as 0.000 V is below 1 uV in the record. The lv input inverter leaks from DVDD, not from AVDD, so it is outside the power-down figure. The wider output and deskew devices raise the leakage with DVDD absent from 0.64 to 1.87 nA a shifter at ff_hot, which is most of the rise of the whole DAC's power-down current from 152 to 171 nA at ff_hot (powerdown bench, `signoff sim`).

## Problem notes

- [Delay](level_shifter-delay.md)
- [Skew between out and outb](level_shifter-skew.md)
- [Leakage](level_shifter-leakage.md)
