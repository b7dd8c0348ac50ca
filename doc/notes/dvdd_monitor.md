# DVDD monitor as built

The DVDD monitor lives in the AVDD domain and tells the rest of the DAC whether DVDD is present. Its output hold is high while DVDD is absent and clears every level shifter, so no enable or code line can come up from an unpowered sequencer. Its output dvdd_ok is the sequencer's power-on reset, low while DVDD is absent and also while AVDD is absent.

The sense node is pulled low by XNS, whose gate is DVDD, against the weak feedback device XPF. XPF is on while senseb is low, so sense and the first inverter form a latch, and XNS must outweigh about 0.7 uA to trip it. That sets the DVDD trip point, and once tripped XPF is off, so either state draws leakage only. XC couples sense to AVDD, so sense follows AVDD up at power-up and the monitor starts in the DVDD-absent state.

When DVDD collapses with AVDD up, a charge mirror pulls sense back up. XCK couples DVDD to the node kick, which the PMOS diode XPD holds near AVDD. While DVDD falls, the charging current of XCK flows through XPD, and XPK, ten times wider, returns ten times that charge to sense. The charge depends on how far DVDD still has to fall, not on how fast. A rising DVDD lifts kick above AVDD and turns the mirror off, so the trip on the way up is set by XNS against XPF alone.

Two AVDD inverters give senseb and hold. dvdd_ok follows senseb through two inverters on DVDD.

## Devices

Plan W is printed by `python3 -m korladder.sizing sizing/dvdd_monitor.toml` from the gm/ID tables of `make gmid`. XPF lies beyond the end of the tables and was sized by simulation.

| Device | Type | W / L (um) | Plan W (um) | Reason |
|---|---|---|---|---|
| XNS | hv NMOS | 4 / 1 | 3.17 | sense device, in weak inversion at the trip point (gm/ID 19 and 0.69 uA at ss_cold), trips at 0.55 to 0.81 V of DVDD over corners |
| XPF | hv PMOS | 0.3 / 10 | | weak feedback, about 0.7 uA while on |
| XC | cap_cmim | 4 / 4 | | sense follows AVDD at power-up |
| XCK | cap_cmim | 6 / 6 | | about 54 fF from DVDD to kick |
| XPD | hv PMOS | 1 / 1 | 0.97 | collapse mirror diode at gm/ID 18, 65 nA at its peak in a 1 us fall |
| XPK | hv PMOS | 10 / 1 | 9.66 | ten times XPD into sense |
| XP1, XN1, XP2, XN2 | hv PMOS, NMOS | 0.5 / 1 | | AVDD inverters for senseb and hold |
| XP3, XN3 | hv PMOS, NMOS | 1 and 0.5 / 0.45 | | first DVDD inverter, hv gate for the AVDD swing |
| XP4, XN4 | lv PMOS, NMOS | 1 and 0.5 / 0.13 | | dvdd_ok driver |

## Results

All figures come from `make dvdd_monitor`, recorded in runs/dvdd_monitor.txt, on the schematic. The dvdd_monitor_trip bench raises AVDD over 1 us with DVDD at 0 and then ramps DVDD up from 10 us to 110 us, with an enable shifter cleared from hold. The dvdd_monitor_supply bench runs five monitors through the supply sequences listed in its header (AVDD fast and slow with DVDD at 0, DVDD first, and DVDD falling to 0 at 20 us over 1 us and over 100 us, each of the last two with an enable shifter set).

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DVDD at which hold falls (V) | dvdd_monitor_trip | 0.703 | 0.789 | 0.574 |
| DVDD at which dvdd_ok rises (V) | dvdd_monitor_trip | 0.703 | 0.789 | 0.574 |
| Edges of hold, of dvdd_ok | dvdd_monitor_trip | 1, 1 | 1, 1 | 1, 1 |
| Highest enable output during the ramp (uV) | dvdd_monitor_trip | 6.5 | 5.9 | 7.0 |
| AVDD current, DVDD absent / up (nA) | dvdd_monitor_trip | 0.36 / 0.00 | 0.30 / 0.00 | 0.56 / 0.27 |
| AVDD current of the shifter, DVDD absent (nA) | dvdd_monitor_trip | 0.0021 | 0.00002 | 0.64 |
| hold below AVDD during the ramp, fast / slow, largest (V) | dvdd_monitor_supply | 0.46 / 0.38 | 0.52 / 0.45 | 0.34 / 0.25 |
| dvdd_ok with DVDD at 0 during the ramp, fast / slow (mV) | dvdd_monitor_supply | 34 / 22 | 46 / 42 | 1.8 / 0.17 |
| DVDD first, dvdd_ok after AVDD starts to rise (us) | dvdd_monitor_supply | 0.196 | 0.262 | 0.186 |
| 1 us collapse, hold up / enable off (us) | dvdd_monitor_supply | 0.621 / 0.626 | 0.474 / 0.479 | 0.784 / 0.790 |
| 100 us fall, hold up (us) | dvdd_monitor_supply | 75.2 | 58.1 | 93.5 |
| 100 us fall, DVDD when hold rises (V) | dvdd_monitor_supply | 0.298 | 0.452 | 0.086 |
| dvdd_ok after the 1 us collapse, highest (mV) | dvdd_monitor_supply | 0.095 | 0.133 | 0.079 |
| AVDD current after the collapse, 60 to 150 us (nA) | dvdd_monitor_supply | 0.030 | 0.025 | 0.141 |
| AVDD current after the slow ramp, DVDD at 0 (nA) | dvdd_monitor_supply | 0.036 | 0.030 | 0.149 |
| DVDD first, AVDD current 10 to 20 us / 100 to 150 us (nA) | dvdd_monitor_supply | 2.55 / 0.239 | 2.11 / 0.195 | 3.68 / 0.680 |

Times of the collapse and the fall run from the start of the DVDD fall at 20 us to hold (or the enable output) crossing half of AVDD. The figure line of dvdd_monitor_supply in the record lists its first 30 figures only, so these times and the currents in nA were worked out from the measures it does keep (t_hold_collapse, t_en_collapse, t_hold_drift, t_ok_first, i_absent, i_slow, i_first_early and i_first_late) in the same way as the bench does.

The DVDD-first currents are the tail of the collapse mirror. When AVDD rises with DVDD already up, XPD keeps charging kick along a diode curve and XPK passes ten times that decaying current into sense, which is held low. A power-down measurement taken a few microseconds after AVDD rises will see a few nA of this tail.

## Problem notes

- [After a DVDD collapse](dvdd_monitor-collapse.md)
