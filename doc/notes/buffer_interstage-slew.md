# Interstage buffer: rising slew set by the second stage

With a 35 uA second stage, the follower's 0.400 to 1.424 V step (buffer_interstage_slew, tt) rose at 1.58 V/us and took 998 ns to settle to 0.5 mV. The falling step slewed at 3.6 V/us, which matches 80 uA / Cc with Cc near 22 pF.

Node traces during the rising step showed the cause. The first-stage output n1 fell to about 0.12 V, where the cascoded load leaves saturation. From then on, Cc is held at n1 and the second-stage PMOS source alone charges Cc plus the load, so the slew rate is I6 / (Cc + CL) = 35 uA / 23.5 pF. The tail-limited figure Itail / (Cc + Ctail) only holds while I6 exceeds Itail (1 + CL / Cc).

We raised the second stage to 70 uA (14 units of the bias diode). The results of buffer_interstage_slew are:

| Corner | rising slew | falling slew | settle rising | settle falling |
|---|---|---|---|---|
| tt | 2.18 V/us | 3.62 V/us | 425 ns | 355 ns |
| ss_cold | 1.78 V/us | 3.33 V/us | 493 ns | 441 ns |
| ff_hot | 2.78 V/us | 3.93 V/us | 587 ns | 461 ns |

Settling fits the 660 ns budget at every corner, but the rising slew still misses 2.5 V/us at tt and ss_cold, and the buffer now draws 160 uA against about 110 uA.

## Adaptive pull-up

The pull-up is now a mirror of the load's diode-side current. A quarter-size copy of the load (XM7, 10 uA) feeds the diode XM8, and XM9 carries eight times that, 80 uA. In a rising slew the diode side carries the whole tail, so XM9 rises to about 160 uA, and in a falling slew it turns off. A split version with 40 uA of XM9 and 40 uA from pb settled faster on this testbench (458 ns rising at ss_cold), but it lets the output run away at wake-up (see the wake note). Quiescent current is 180 uA (buffer_interstage_op, all three corners). Together with cascode compensation (see the compensation note), buffer_interstage_slew gives:

| Corner | rising slew | falling slew | settle rising | settle falling | overshoot rising / falling |
|---|---|---|---|---|---|
| tt | 9.89 V/us | 3.75 V/us | 454 ns | 304 ns | 21.0 / 4.3 mV |
| ss_cold | 10.5 V/us | 3.42 V/us | 518 ns | 328 ns | 39.8 / 2.8 mV |
| ff_hot | 5.02 V/us | 4.12 V/us | 356 ns | 479 ns | 0.2 / 21.4 mV |

The rising figures are 20 to 80 % rates, which are high because Cc lifts s1 early in the step (see the overshoot note). Settling fits the 660 ns budget at every corner. The quiescent current is 20 uA above the first cut and 70 uA above the plan.

As built: [buffer_interstage](buffer_interstage.md).
