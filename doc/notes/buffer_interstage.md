# Interstage buffer as built

The interstage buffer is a two-stage Miller amplifier with a PMOS input, used as a unity-gain follower (inn tied to out). Two of them sit in fine_core. The even buffer copies the even coarse tap onto n0 and the odd buffer the odd tap onto n32, so each one drives the 32 kOhm fine string. At a coarse boundary the DNL is the offset difference of the two buffers over 32, and the input pair is made large to keep that offset small.

The first stage is the pair XM1/XM2 with its wells at avdd, fed by the 80 uA tail XMT. The body effect lifts the pair's source by about 0.8 V, which keeps the pair saturated above the load's gate at 0.400 V input. The load is an NMOS mirror XM3/XM4 with the wide-swing cascodes XM3C/XM4C, whose gate vcn comes from one 5 uA unit (XMC) into the long diode XCB. The second stage is the NMOS driver XM5 at 80 uA. Its pull-up XM9 is a mirror of the load's diode-side current. XM7 copies a quarter of that current into the diode XM8, and XM9 carries eight times XM8. In a rising slew the diode side carries the whole tail, so XM9 doubles, and in a falling slew it turns off.

Cc (XCC, 120 x 120 um of cap_cmim, about 22 pF) returns from out to s1, the source of the output-side cascode XM4C, not to n1. The compensation current reaches n1 through the cascode, so n1 carries no Miller charge and no nulling resistor is needed.

Every PMOS current source is a multiple of the 5 uA diode XMB, which takes its current from the bias block through the switch XSB. While en is low XPU and XP9 pull pb and g7 to avdd, XND, XNO, XNC and XNS park dm, n1, vcn and s1 at vss, and XNP ties out to inp. Cc then stays close to its operating charge, and the buffer wakes without dragging out through Cc.

## Devices

Plan W is printed by `python3 -m korladder.sizing sizing/buffer_interstage.toml` from the gm/ID tables of `make gmid`. The tables are taken at VSB = 0, so the pair's simulated gm/ID with its wells at avdd is about 15, not 17.

| Device | Type | W / L (um) | Plan W (um) | Reason |
|---|---|---|---|---|
| XMB | hv PMOS | 28 / 4 | 28.57 | 5 uA diode at gm/ID 8, the unit of every PMOS source |
| XMC | hv PMOS | 28 / 4 | 28.57 | one unit, 5 uA for the cascode bias |
| XCB | hv NMOS | 2.5 / 10 | 2.07 | cascode bias diode at gm/ID 3, widened to leave about 0.4 V across the load |
| XMT | hv PMOS | 448 / 4 | | 16 units, 80 uA tail |
| XM1, XM2 | hv PMOS | 8 x 125 / 2 a side | 986.6 | gm/ID 17 at 40 uA, W*L 2000 um2 a side for offset, in eight instances so that the kit's per-instance dL averages as over a common-centroid array |
| XM3, XM4 | hv NMOS | 32 / 10 | 32.03 | load at gm/ID 4, W*L 320 um2 for offset |
| XM3C, XM4C | hv NMOS | 88 / 1 | 82.63 | gm/ID 15, doubled from 44 um for a VDSAT of 0.19 V at ff_hot under the driver's VGS |
| XM5 | hv NMOS | 48 / 2 | 46.75 | driver at gm/ID 7 and 80 uA, long and strong so that n1 sits at 0.85 V at ff_hot |
| XM7 | hv NMOS | 8 / 10 | 8.01 | quarter of the load, 10 uA, gate on the diode side |
| XM8 | hv PMOS | 56 / 4 | | pull-up diode, two units |
| XM9 | hv PMOS | 448 / 4 | | eight times XM8, 80 uA at rest |
| XCC | cap_cmim | 120 / 120 | | Cc, about 22 pF, from out to s1 |
| XSB | hv PMOS | 10 / 1 | | bias input switch |
| XPU, XP9 | hv PMOS | 2 / 1 | | hold pb and g7 at avdd in power-down |
| XND, XNO, XNC, XNS | hv NMOS | 1 / 1 | | park dm, n1, vcn and s1 at vss in power-down |
| XNP | hv NMOS | 2 / 1 | | holds out at inp in power-down |

## Results

All figures come from `make buffer_interstage`, recorded in runs/buffer_interstage.txt, on the schematic. Each bench biases the buffer from the bias block, which delivers the current in the first row. The follower drives 32 kOhm returned 32 mV below the input and 1.5 pF.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bias current from the bias block (uA) | buffer_interstage_op | 5.56 | 4.11 | 7.98 |
| n1 at 0.400 V input (V) | buffer_interstage_op | 0.875 | 0.914 | 0.848 |
| XM4C VDS / VDSAT (V) | buffer_interstage_op | 0.41 / 0.14 | 0.54 / 0.11 | 0.21 / 0.19 |
| XM4 VDS / VDSAT (V) | buffer_interstage_op | 0.46 / 0.42 | 0.38 / 0.34 | 0.63 / 0.55 |
| Pair VSD at 0.400 V input (V) | buffer_interstage_op | 0.82 | 0.79 | 0.81 |
| Tail VSD at 1.424 V input (V) | buffer_interstage_op | 0.84 | 0.54 | 1.16 |
| AVDD current, buffer and bias block (uA) | buffer_interstage_op | 232 | 169 | 337 |
| Offset (mV) | buffer_interstage_dc | -0.14 | -0.09 | -0.26 |
| A0 at 0.400 / 1.424 V input (dB) | buffer_interstage_dc | 86.7 / 92.4 | 88.2 / 93.5 | 80.9 / 88.1 |
| GBW, PM from an ideal source | buffer_interstage_ac | 5.14 MHz, 98.0 deg | 4.52 MHz, 100.8 deg | 5.91 MHz, 92.0 deg |
| GBW, PM from 3.2 kOhm of rppd | buffer_interstage_ac | 4.96 MHz, 90.3 deg | 4.38 MHz, 93.6 deg | 5.67 MHz, 83.5 deg |
| Slew, 20 to 80 %, rising / falling (V/us) | buffer_interstage_slew | 10.97 / 4.17 | 9.02 / 2.82 | 8.35 / 6.54 |
| Settling to 0.5 mV, rising / falling (ns) | buffer_interstage_slew | 380 / 416 | 549 / 549 | 219 / 452 |
| Overshoot, rising / falling (mV) | buffer_interstage_slew | 5.5 / 13.7 | 12.2 / 7.7 | 1.9 / 111.2 |
| AVDD current with en low, buffer and bias block (nA) | buffer_interstage_pd | 0.021 | 0.00006 | 38.3 |

The slew bench steps the input from 0.400 V to 1.424 V and back through 3.2 kOhm of rppd. The rising 20 to 80 % rate is high because Cc lifts s1 early in the step, so settling time is the figure to judge. Note that the falling step at ff_hot undershoots by 111 mV with the bias block's 8 uA.

## Problem notes

- [Input pair headroom at 0.400 V](buffer_interstage-headroom.md)
- [Open-loop gain at ff_hot](buffer_interstage-gain.md)
- [Rising slew set by the second stage](buffer_interstage-slew.md)
- [Compensation at the cascode source](buffer_interstage-compensation.md)
- [Overshoot after a rising full-scale step](buffer_interstage-overshoot.md)
- [Output excursion at wake-up](buffer_interstage-wake.md)
- [Cascode headroom with the real bias](buffer_interstage-cascode-headroom.md)
