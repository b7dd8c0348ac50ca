# Level shifter as built

The level shifter moves one DVDD signal into the AVDD domain and drives a gate line of up to 2 pF on both out and outb. Twelve are placed in the top level, one for each of the ten code bits and one each for bias_en and buf_en. Their clear comes from the DVDD monitor's hold, so every shifter sits in the off state (out low) while DVDD is absent.

An lv inverter on DVDD (XPI/XNI) makes inb. The latch is the pair of hv pull-downs XNA and XNB, driven by in and inb, against the weak cross-coupled PMOS XPA and XPB. XNC pulls the node b low while clr is high and outweighs XPB with AVDD on its gate, so the latch is forced into the off state whatever in and inb do. Each latch node drives its own two-stage buffer, b to out and a to outb, so both outputs see the full drive and neither waits for the other.

Every hv device that blocks AVDD when off is at least 1 um long. At 0.45 um, drain-induced barrier lowering raises the off current at 3.6 V and 125 C about tenfold.

## Devices

Plan W is printed by `python3 -m korladder.sizing sizing/level_shifter.toml` from the gm/ID tables of `make gmid`. Only the pull-down has a plan line. The PMOS and the output inverters are switches sized by simulation.

| Device | Type | W / L (um) | Plan W (um) | Reason |
|---|---|---|---|---|
| XPI, XNI | lv PMOS, NMOS | 1 and 0.5 / 0.13 | | input inverter on DVDD |
| XNA, XNB | hv NMOS | 4 / 1 | 5.05 | 33 uA with 1.08 V on the gate at ss_cold, about five times the on PMOS |
| XPA, XPB | hv PMOS | 0.5 / 2 | | about 6 uA fully on, a fifth of the pull-down |
| XNC | hv NMOS | 1 / 1 | | clear, outweighs XPB with AVDD on its gate |
| XP1, XN1 and XP3, XN3 | hv PMOS, NMOS | 2 and 1 / 1 | | first buffer stage, the only load on the latch nodes |
| XP2, XN2 and XP4, XN4 | hv PMOS, NMOS | 8 and 3 / 1 | | output stage, 2 pF in about 11 ns at ss_cold |

The plan line gives 5.05 um for 33 uA at gm/ID 5.6, while the netlist has 4 um.

## Results

All figures come from `make level_shifter`, recorded in runs/level_shifter.txt, on the schematic. Both outputs carry 2 pF.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| in to out, rising / falling (ns) | level_shifter_switch | 9.08 / 5.75 | 10.96 / 7.34 | 9.29 / 6.06 |
| in to outb, rising / falling (ns) | level_shifter_switch | 8.94 / 5.77 | 10.99 / 7.22 | 9.11 / 6.14 |
| AVDD current, out high / out low (nA) | level_shifter_switch | 0.0021 / 0.0021 | 0.00002 / 0.00002 | 0.66 / 0.64 |
| Output swing (V) | level_shifter_switch | 3.3 | 3.0 | 3.6 |
| out with clr high and in high (V) | level_shifter_clear | 0.000 | 0.000 | 0.000 |
| out after clr is released, in high / in low (V) | level_shifter_clear | 3.3 / 0.000 | 3.0 / 0.000 | 3.6 / 0.000 |
| out / outb with DVDD absent (V) | level_shifter_clear | 0.000 / 3.3 | 0.000 / 3.0 | 0.000 / 3.6 |
| AVDD current with DVDD absent (nA) | level_shifter_clear | 0.0021 | 0.00002 | 0.64 |
| out before / after a DVDD collapse (V) | level_shifter_clear | 3.3 / 0.000 | 3.0 / 0.000 | 3.6 / 0.000 |

Every out reading shown as 0.000 V is below 1 uV in the record. The rising edges are the slower ones because they follow the latch node that the weak cross-coupled PMOS pulls up. The lv input inverter leaks from DVDD, not from AVDD, so it is outside the power-down figure.

## Problem notes

- [Delay](level_shifter-delay.md)
- [Leakage](level_shifter-leakage.md)
