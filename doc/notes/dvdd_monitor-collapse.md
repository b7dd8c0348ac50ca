# DVDD monitor after a DVDD collapse

## Leakage pull-up too slow and too hot
In the first cut nothing but the leakage of an off 20 um PMOS (XPT) pulled the sense node up once DVDD had fallen. With DVDD falling to 0 in 1 us and AVDD up, hold had not risen 130 us later at tt and ss_cold. At ff_hot it rose after 51.6 us, and the sense node then hung near mid-rail, so the monitor drew 1.17 uA from AVDD (`signoff sim`, dvdd_monitor_supply testbench, schematic of the first cut).

We removed XPT and added a charge mirror. A 54 fF cap_cmim (XCK) couples DVDD to the node kick, which the PMOS diode XPD holds near AVDD. While DVDD falls, the charging current of XCK flows through XPD, and XPK, ten times wider, returns it to sense. Once XNS is off, the charge delivered is about ten times XCK times the DVDD still to fall (0.3 pC), whatever the fall rate. A rising DVDD lifts kick above AVDD and turns the mirror off, so the trip on the way up is set by XNS against XPF alone.

| Corner | hold_collapse_us | enable_off_collapse_us | hold_drift_us (100 us fall) | iavdd_absent_na |
|---|---|---|---|---|
| tt | 0.62 | 0.63 | 75 | 0.03 |
| ss_cold | 0.47 | 0.48 | 58 | 0.02 |
| ff_hot | 0.78 | 0.79 | 93 | 0.14 |
| ss_cold, AVDD 3.6 V | 0.49 | 0.49 | 59 | 0.02 |
| ff_hot, AVDD 3.0 V | 0.77 | 0.78 | 93 | 0.13 |

Times run from the start of the DVDD fall to hold (or the enable output) crossing half of AVDD. The figures come from `signoff sim` of the dvdd_monitor_supply testbench on the schematic.

## Cost
The mirror adds no static current. When AVDD rises with DVDD already up, XPD keeps charging kick along a diode curve, and XPK passes ten times that decaying current into the sense node, which is held low. At ff_hot the monitor draws 3.7 nA averaged over 10 to 20 us after the AVDD ramp and 0.68 nA over 100 to 150 us (iavdd_first_early_na and iavdd_first_late_na). A power-down measurement taken 5 us after AVDD rises will see a few nA of this tail.

As built: [dvdd_monitor](dvdd_monitor.md).
