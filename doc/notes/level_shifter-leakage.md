# Level shifter leakage

## Short devices leak at 3.6 V
Our first stronger buffer (12 um and 5 um output devices, every hv device at L = 0.45 um) switched in 3.3 ns at ss_cold but drew 3.3 nA from AVDD at ff_hot in either state (level_shifter_switch testbench). Twelve shifters would then take 40 nA, the whole share of the shifters and the monitor in the power-down budget.

An operating point of single off devices at ff_hot and 3.6 V showed the cause. Drain-induced barrier lowering at short channels dominates:

| Device, 1 um wide | L = 0.45 um | L = 1 um | L = 2 um |
|---|---|---|---|
| sg13_hv_nmos, pA | 210 | 22 | 15 |
| sg13_hv_pmos, pA | 172 | 52 | 36 |

We moved every hv device that blocks AVDD when off to L >= 1 um and sized the output stage down to what the 20 ns limit needs. A shifter now draws 0.64 nA at ff_hot (0.50 nA at ff_hot with AVDD 3.0 V) and about 2 pA at tt, the same in both states and with DVDD absent (level_shifter_switch and level_shifter_clear testbenches). Twelve shifters take about 7.7 nA.

The input inverter uses lv devices and leaks about 7 nA per um from DVDD at ff_hot. That current is not drawn from AVDD, so it is outside the power-down figure.

As built: [level_shifter](level_shifter.md).
