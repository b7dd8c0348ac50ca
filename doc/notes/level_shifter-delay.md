# Level shifter delay

## Output buffer too weak for the gate lines
The first cut took 30.1 ns (rise) and 28.4 ns (fall) from in to out at tt into 2 pF, against a limit of 20 ns (`signoff sim`, level_shifter_switch testbench, tt, schematic). Its out was driven by a 2/1 um inverter at L = 0.45 um that waited for the outb inverter, and outb carries the same 2 pF in the top netlist (c0b drives as many gates as c0).

We gave each latch node its own two-stage buffer (b to out, a to outb), ending in an 8 um PMOS and a 3 um NMOS at L = 1 um. Neither output now waits for the other, and the latch nodes see only a 2/1 um inverter.

| Corner | delay_rise_ns | delay_fall_ns | delay_outb_rise_ns | delay_outb_fall_ns |
|---|---|---|---|---|
| tt | 9.1 | 5.7 | 8.9 | 5.8 |
| ss_cold | 11.0 | 7.3 | 11.0 | 7.2 |
| ff_hot | 9.3 | 6.1 | 9.1 | 6.1 |
| ss_cold, AVDD 3.6 V | 11.5 | 8.9 | 11.5 | 8.9 |
| ff_hot, AVDD 3.0 V | 11.0 | 6.8 | 10.8 | 6.9 |

All figures come from `signoff sim` of the level_shifter_switch testbench on the schematic, the last two rows with `--at vdd=3.6` and `--at vdd=3.0`. The rising edge is the slower one because it follows the latch node that the weak cross-coupled PMOS pulls up.

As built: [level_shifter](level_shifter.md).
