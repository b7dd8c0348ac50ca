# Level shifter: skew between out and outb

## Problem
Each latch node drove its own two-stage buffer, b to out and a to outb. At a
code change at tt, out fell about 2.1 ns before outb rose, because node a
rises through the weak cross-coupled PMOS while b is pulled down by XNB. The
NMOS and PMOS of every tree switch then turn off at different moments, so
their channel charges do not cancel. In the whole circuit fine_out was kicked
by -415 mV and the coarse inputs by -54 and +80 mV at a major carry, and the
output glitched by 48 LSB at tt.

## Fix
Both outputs are now taken from node b. One sharp inverter makes x. The true
path goes through an always-on transmission gate, which has about the delay
of the complement path's extra inverter, and the two output inverters are the
same size. A weak pair of inverters between out and outb holds the leading
output until the lagging one moves.

## Result
From `make level_shifter` (runs/level_shifter.txt), on the c0 line:

| Skew, in rising / in falling (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Two buffer chains | 3.31 / -3.20 | 3.74 / -3.65 | 3.15 / -3.05 |
| One split from b, deskew pair | 0.005 / -0.051 | 0.131 / -0.149 | -0.106 / 0.061 |

The first row is the difference of the in-to-out and in-to-outb delays of
the earlier record (9.08 and 5.77 ns at tt for a rising input), not a
crossing measured on the line; the review's whole-circuit run read 2.1 ns. The price is leakage: 1.87 nA a shifter with DVDD absent at ff_hot
against 0.64 nA.
