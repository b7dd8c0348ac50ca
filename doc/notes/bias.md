# Bias block as built

The bias block is a beta multiplier that sinks one 5 uA current into each of the three buffers (ib_even, ib_odd, ib_out) and tells the sequencer, through bias_ok on DVDD, when AVDD, REFTOP and the core current are all high enough to wake the buffers.

The core is the PMOS mirror XMP1/XMP2 over the NMOS pair XMN1 and XMN2, where XMN2 is four times wider and carries 12.4 kOhm of rppd in its source. The current is set by the resistor, and the gm of the core tracks 1/R. The three outputs XMO1 to XMO3 are copies of XMN1 and sink the current from each buffer's bias diode.

A weak pull-up chain (XMS1 to XMS5, 50 um of channel in five segments) charges the node kick once en is high. kick turns on XMS8, which pulls the mirror gate pg down and drives the core out of the zero-current state. XMS6 discharges kick as soon as the NMOS gate ng rises, so the kick is released once the core runs. In power-down XMD1 to XMD4 hold pg at avdd and ng, the current-check mirror and good at vss, and XMD5 to XMD9 preset the detector's comparators, so every gate input of the block is defined while EN is low.

The current check runs a current I_d through the switch XMR1, the PMOS diode XMR2, 289 kOhm of rppd and the two NMOS diodes XMR6 and XMR3. XMR5 copies I_d into node good, where it is compared with XMB1 (6 uA from the core), so good stays high only while the core current is near its final value.

The supply detector compares 19/36 of AVDD, from a switched 36-unit rppd divider, with REFTOP, and a second comparator checks that REFTOP is present and no longer rising ([the detector note](bias-detector.md)). A six-input NOR of al (AVDD low), rl (REFTOP absent), goodb, enb, kick and lowb (XMG1 to XMG12) gives ok_a, and XML1 to XML4 bring it to DVDD as bias_ok. The kick input keeps bias_ok low until the core has left the zero state. lowb comes from the low-supply guard XMK1 to XMK4: a 0.5 / 20 um PMOS with its gate at vss lifts hg over a 0.25 uA copy of the comparator's sink only once AVDD is about 1.4 to 1.7 V, so lowb holds bias_ok low through the window below about 1 V where the comparators' long PMOS loads cannot outrun their sinks and al reads a good supply ([the sag and ramp note](bias-detector-sag.md)).

## Devices

Plan W is printed by `python3 -m korladder.sizing sizing/bias.toml` from the gm/ID tables of `make gmid`. Switches and logic devices are sized by simulation and have no plan line.

| Device | Type | W / L (um) | Plan W (um) | Reason |
|---|---|---|---|---|
| XMP1, XMP2 | hv PMOS | 24 / 2 | 24.02 | core mirror at gm/ID 10 and 5 uA |
| XMN1 | hv NMOS | 24 / 2 | 23.87 | core NMOS at gm/ID 15 and 5 uA |
| XMN2 | hv NMOS | 96 / 2 | | K = 4 |
| XRC1, XRC2 | rppd | 0.5 / 12 | | 12.4 kOhm in two units, sets 5 uA |
| XMO1 to XMO3 | hv NMOS | 24 / 2 | 23.87 | copies of XMN1, one a buffer, at L = 2 um to keep the gate node small for a fast start |
| XMS1 to XMS5 | hv PMOS | 0.5 / 10 | | weak kick pull-up, 50 um in five segments |
| XMS6 | hv NMOS | 4 / 0.5 | | releases the kick once the core runs |
| XMS7 | hv NMOS | 1 / 0.5 | | holds kick low in power-down |
| XMS8 | hv NMOS | 0.5 / 2 | | pulls the mirror on from the zero state, weak so that the core leaves it at rest |
| XMR1 | hv PMOS | 4 / 0.5 | | current-check switch, small drop at 3 uA |
| XMR2 | hv PMOS | 30 / 2 | 31.29 | current-check diode at gm/ID 15 and 2 uA |
| XRD1 to XRD8 | rppd | 0.5 / 70 | | 289 kOhm in eight units, the width of XRC1 |
| XMR3, XMR6 | hv NMOS | 40 / 2 | 41.06 | current-check diodes at gm/ID 22 and 2 uA |
| XMR5 | hv NMOS | 40 / 2 | 41.06 | copy of XMR3 into good |
| XMB1 | hv PMOS | 28.8 / 2 | | 6 uA, current-good check |
| XMV1 | hv PMOS | 4 / 1 | | divider switch, 0.2 % drop, 0.19 nA with XMH in power-down at ff_hot |
| XMH | hv PMOS | 4 / 0.5 | | shorts the top unit while AVDD reads good, own well on v36 |
| XRV1 to XRV36 | rppd | 0.5 / 70 | | 36 units of about 36 kOhm, taps at 19/36 and 13/36 |
| XMC1, XMC2 | hv NMOS | 15 / 6 | 15.07 | AVDD comparator pair at gm/ID 18 and 0.5 uA |
| XMC3 to XMC5 | hv PMOS | 2.5 / 10 | 2.52 | its load and output at gm/ID 5 |
| XMC6, XMC7 | hv NMOS | 1.2 and 4.8 / 2 | | 0.25 uA output sink and 1 uA tail from ng |
| XMQ1, XMQ2 | hv NMOS | 4.8 / 4 | 4.84 | REFTOP check pair at gm/ID 18 and 0.25 uA |
| XMQ3 to XMQ5 | hv PMOS | 1.2 / 10 | 1.26 | its load and output at gm/ID 5 |
| XMQ6, XMQ7 | hv NMOS | 1.2 and 2.4 / 2 | | 0.25 uA output sink and 0.5 uA tail |
| XRM, XCM | rppd, cap_cmim | 0.5 / 70, 25.5 x 25.5 | | slew check, 36 kOhm and 1 pF |
| XMM1, XMM2 | hv NMOS | 1 / 4 | | slew-check mirror |
| XMM5, XMM3 | hv PMOS | 0.5 and 1 / 10 | | 21 nA and 42 nA from the core |
| XMM4 | hv PMOS | 1 / 0.5 | | holds rl high while REFTOP rises |
| XMD1 to XMD9 | hv MOS | 1 / 0.5 | | power-down holds and presets |
| XMK1 | hv PMOS | 0.5 / 20 | | low-supply guard, lifts hg only with about 1 V of overdrive at 0.25 uA |
| XMK2 | hv NMOS | 1.2 / 2 | | 0.25 uA sink from ng, a copy of XMC6; off in power-down |
| XMK3, XMK4 | hv MOS | 1 and 0.5 / 0.5 | | inverter from hg to lowb |
| XMI1, XMI2, XMG1 to XMG12 | hv MOS | 0.5 to 2 / 0.5 | | inverter on good and the six-input NOR |
| XML1, XML2 | hv MOS | 2 and 0.5 / 0.5 | | first DVDD inverter, hv gate for the AVDD swing |
| XML3, XML4 | lv MOS | 1 and 0.5 / 0.13 | | bias_ok driver |


## Results

All figures come from `make bias`, recorded in runs/bias.txt, on the schematic with the low-supply guard. The bias_ramp bench (benches/bias_ramp.sp) is the bias block alone with REFTOP at 1.424 V from the start, AVDD from 0 to the corner supply in 100 us and EN following AVDD. The bias_startup bench (benches/startup.sp) runs one bias block with its three buffers as load, the enable shifters, the DVDD monitor and the sequencer. AVDD ramps from 0 over 10 us with EN high, then EN falls at 20 us and rises again at 30.03 us.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Start-up to 2 % of the final current, worse case (start_ns) | 383 | 398 | 372 |
| After the supply ramp (ramp_ns) | 0 | 0 | 0 |
| After enable (enable_ns) | 383 | 398 | 372 |
| Core resistor voltage at the end (mV) | 62.5 | 50.6 | 82.4 |
| AVDD at which bias_ok rises on the 10 us ramp (V) | 2.91 | 2.91 | 2.91 |
| AVDD at which bias_ok rises, static (bias_detector, V) | 2.707 | 2.707 | 2.709 |
| AVDD at which bias_ok first rises on the 100 us ramp, bias block alone (bias_ramp, V) | 2.753 | 2.752 | 2.755 |
| AVDD at which the low-supply guard releases on that ramp (bias_ramp, V) | 1.466 | 1.384 | 1.652 |
| EN to bias_ok (ns) | 564 | 624 | 574 |
| EN to buf_en (ns) | 1049 | 1100 | 1049 |
| Core back within 2 % after buf_en (ns) | 107 | 120 | 100 |
| Even / odd buffer supply within 2 % after buf_en (ns) | 1297 / 1294 | 1603 / 1593 | 1076 / 1075 |
| Output buffer supply within 2 % after buf_en (ns) | 145 | 695 | 726 |
| AVDD current with EN low, whole bench (nA) | 5.2 | 4.1 | 95.7 |

The last row is the AVDD current of everything in the bench, averaged from 25 to 30 us, not of the bias block alone. The buffers take their bias from this block in every other block bench, and the current it delivers there is listed in [Interstage buffer as built](buffer_interstage.md).

## Problem notes

- [Start-up](bias-startup.md)
- [Power-down current](bias-powerdown.md)
- [bias_ok detector](bias-detector.md)
- [Detector threshold spread](bias-detector-spread.md)
- [Detector leakage in power-down](bias-detector-leakage.md)
- [Detector speed on enable and on the 10 us ramp](bias-detector-speed.md)
- [Supply sag, late REFTOP and the hold-out supply](bias-detector-sag.md)
- [One sequencer a run in the start-up bench](bias-startup-cosim-instances.md)
