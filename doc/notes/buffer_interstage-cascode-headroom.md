# Interstage buffer: cascode headroom with the real bias

## Problem
The block benches biased the buffer from an ideal 5 uA, while the bias block delivers 5.6 uA at tt, 4.1 uA at ss_cold and 8.0 uA at ff_hot. With the real bias at ff_hot the first stage runs at 64 uA a side, the load's VDSAT grows to 0.56 V and the output-side cascode XM4C is pushed out of saturation. n1 sits at the driver's VGS (0.75 V), which must hold the load's and the cascode's VDSAT together.

## Measurements
`buffer_interstage_op` and `buffer_interstage_dc` now take the bias from the bias block (`signoff sim runs/blocks.toml BENCH --corner C`, schematic, input at 0.400 V):

| Corner | Design | n1 | XM4C VDS / VDSAT | XM4 VDS / VDSAT | A0 low / high |
|---|---|---|---|---|---|
| ff_hot | first cut (XM4C 44 um, XM5 48/1 um) | 0.75 V | 0.18 / 0.22 V | 0.57 / 0.56 V | (out of saturation) |
| ff_hot | cascode 88 um, XM5 24/1 um | 0.87 V | 0.24 / 0.19 V | 0.63 / 0.55 V | 79.2 / 88.2 dB |
| ff_hot | cascode 88 um, XM5 48/2 um | 0.85 V | 0.21 / 0.19 V | 0.63 / 0.55 V | 80.9 / 88.1 dB |
| ff_3v0_hot | cascode 88 um, XM5 48/2 um | 0.84 V | 0.22 / 0.18 V | 0.62 / 0.54 V | 81.0 / 88.4 dB |
| tt | cascode 88 um, XM5 48/2 um | 0.87 V | 0.41 / 0.14 V | 0.46 / 0.42 V | 86.7 / 92.4 dB |
| ss_cold | cascode 88 um, XM5 48/2 um | 0.91 V | 0.54 / 0.11 V | 0.38 / 0.34 V | 88.2 / 93.5 dB |

The narrow driver at L = 1 um gave n1 the most room but cost gain at 0.400 V input, because the pair's own VSD shrank and the driver's gds grew. The driver at L = 2 um keeps W/L and gm/ID near 7.

## Fix
- XM3C and XM4C doubled to 88 um (gm/ID 15), which lowers their VDSAT by 35 mV.
- XM5 at W = 48 um, L = 2 um (gm/ID 7), which lifts n1 by 0.1 V.

## Result
A0 is at least 80.9 dB at both input ends at every locked corner and at ff, 3.0 V, 125 C. The loop still has 85 degrees of phase margin at ff_hot (stability bench, 92 at tt, 95 at ss_cold), and the full-scale settling reads 433, 618 and 428 ns at tt, ss_cold and ff_hot (settle bench, schematic).

As built: [buffer_interstage](buffer_interstage.md).
