# Output buffer as built

The output buffer is a two-stage Miller amplifier with a PMOS input, used as a unity-gain follower from the fine tree to VOUT. It drives 2 pF, and its input comes through the six series switches of tree_fine (up to 4 kOhm).

The pair XM1/XM2 has its wells at the common source and runs from the 25 uA tail XMT, which stays under XM6's current divided by 1 + CL/Cc so that XM5 keeps conducting through a rising slew. The NMOS mirror load XM3/XM4 runs at gm/ID 9, so its gate stays below the pair's saturation limit with 0.400 V at the input. The second stage is the NMOS driver XM5 against the fixed 60 uA PMOS source XM6. Cc (2.4 pF) returns from out to n1 through the nulling resistor XRZ, which places a left half-plane zero near 25 MHz, above the crossover at every corner.

Every PMOS source is built from 6.5 / 1 um units of 5 uA, mirrored from the diode XMB that takes its current from the bias block through XSB. The units are short to keep the gate area on pb small, because at L = 2 um pb recovered with a 45 ns time constant after each output step. While en is low XPU pulls pb to avdd, XND and XNO hold dm and n1 at vss, and XPD pulls VOUT to vss.

## Devices

Plan W is printed by `python3 -m korladder.sizing sizing/buffer_output.toml` from the gm/ID tables of `make gmid`.

| Device | Type | W / L (um) | Plan W (um) | Reason |
|---|---|---|---|---|
| XMB | hv PMOS | 6.5 / 1 | 6.53 | 5 uA unit at gm/ID 8, the diode of every PMOS source |
| XMT | hv PMOS | 32.5 / 1 | | 5 units, 25 uA tail |
| XM1, XM2 | hv PMOS | 25 / 2 | 25.15 | gm/ID 7 at 12.5 uA, 0.64 mV sigma |
| XM3, XM4 | hv NMOS | 30 / 4 | 29.66 | gm/ID 9, 0.64 mV sigma, gate low enough for the pair at 0.400 V |
| XM5 | hv NMOS | 232 / 3 | 231.67 | 60 uA at gm/ID 12, L = 3 um for A0 at 0.400 V out at ff_hot |
| XM6 | hv PMOS | 78 / 1 | | 12 units, 60 uA for the rising slew |
| XRZ | rppd | 2 / 32 | | about 4.2 kOhm, lead zero near 25 MHz |
| XCC | cap_cmim | 40 / 40 | | 2.4 pF, slew 25 uA / Cc |
| XSB | hv PMOS | 10 / 1 | | bias input switch |
| XPU | hv PMOS | 2 / 1 | | holds pb at avdd in power-down |
| XND, XNO | hv NMOS | 1 / 1 | | hold dm and n1 at vss in power-down |
| XPD | hv NMOS | 4 / 1 | | holds VOUT at vss in power-down |

## Results

All figures come from `make buffer_output`, recorded in runs/buffer_output.txt, on the schematic. Each bench biases the buffer from the bias block. The load is 2 pF, and the ac and slew benches drive the input through 4 kOhm of rppd with 1 pF on the input node.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Offset (mV) | buffer_output_dc | -0.38 | -0.26 | -0.65 |
| A0 at 0.400 / 1.424 V input (dB) | buffer_output_dc | 87.6 / 95.6 | 89.4 / 96.8 | 83.3 / 93.1 |
| AVDD current, buffer and bias block (uA) | buffer_output_dc | 125 | 91 | 182 |
| GBW at 0.400 / 0.912 / 1.424 V (MHz) | buffer_output_ac | 5.96 / 6.00 / 6.01 | 5.23 / 5.26 / 5.25 | 6.69 / 6.78 / 6.79 |
| Phase margin, lowest of the three levels (deg) | buffer_output_ac | 79.6 | 81.6 | 76.3 |
| Slew, 20 to 80 %, rising / falling (V/us) | buffer_output_slew | 10.4 / 10.7 | 7.06 / 7.34 | 16.0 / 16.1 |
| Settling to 0.5 mV, rising / falling (ns) | buffer_output_slew | 210 / 211 | 278 / 273 | 146 / 155 |
| Overshoot past the final value, rising / falling (mV) | buffer_output_slew | 0.000 / 0.000 | 0.000 / 0.000 | 0.001 / 0.000 |
| Lag behind a 2.5 V/us ramp, rising / falling (ns) | buffer_output_slew | 112 / 114 | 140 / 142 | 84 / 87 |
| VOUT with en low (mV) | buffer_output_pd | 0.0005 | 0.0003 | 0.0028 |
| AVDD current with en low, buffer and bias block (nA) | buffer_output_pd | 8.1 | 6.9 | 20.3 |

The en-low current includes the bias block, whose new AVDD detector accounts for its rise from the earlier record (0.84, 0.65 and 11.4 nA). The step runs from 0.400 V to 1.424 V and back. The lag is the time from the end of the input ramp to the last exit from the 0.5 mV band, which is how the buffer sees the interstage buffers' output.

## Problem notes

- [Open-loop gain at ff_hot with the high bias current](buffer_output-gain.md)
- [Slow settling tail from the bias node](buffer_output-settling.md)
- [Overshoot on a fast rising step](buffer_output-overshoot.md)
- [Rising slew at ss_cold with the low bias current](buffer_output-slew.md)
