# Interstage buffer: rising slew set by the second stage

With a 35 uA second stage, the follower's 0.400 to 1.424 V step (interstage_slew, tt) rose at 1.58 V/us and took 998 ns to settle to 0.5 mV. The falling step slewed at 3.6 V/us, which matches 80 uA / Cc with Cc near 22 pF.

Node traces during the rising step showed the cause. The first-stage output n1 fell to about 0.12 V, where the cascoded load leaves saturation. From then on, Cc is held at n1 and the second-stage PMOS source alone charges Cc plus the load, so the slew rate is I6 / (Cc + CL) = 35 uA / 23.5 pF. The tail-limited figure Itail / (Cc + Ctail) only holds while I6 exceeds Itail (1 + CL / Cc).

We raised the second stage to 70 uA (14 units of the bias diode). The results of interstage_slew are:

| Corner | rising slew | falling slew | settle rising | settle falling |
|---|---|---|---|---|
| tt | 2.18 V/us | 3.62 V/us | 425 ns | 355 ns |
| ss_cold | 1.78 V/us | 3.33 V/us | 493 ns | 441 ns |
| ff_hot | 2.78 V/us | 3.93 V/us | 587 ns | 461 ns |

Settling fits the 660 ns budget at every corner, but the rising slew still misses 2.5 V/us at tt and ss_cold, and the buffer now draws 160 uA against about 110 uA. Matching I6 to the full 80 uA tail would need about 90 uA. A class-AB pull-up that only conducts during the rising slew would keep the quiescent current down, and has not been tried yet.
