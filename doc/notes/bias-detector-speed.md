# Detector speed on enable and on the 10 us ramp

## Problem
With the divider detector, bias_ok follows EN later than before, and on the 10 us AVDD ramp of the start-up bench it rises well above the static threshold (`make bias`, runs/bias.txt):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| EN to bias_ok, previous detector (ns) | 264 | 372 | 238 |
| EN to bias_ok (ns) | 563 | 623 | 572 |
| bias_ok on the 10 us ramp (V) | 2.912 | 2.912 | 2.912 |
| Static rising threshold (V) | 2.707 | 2.707 | 2.709 |

Bias start-up itself is unchanged (start_ns 382 ns at tt, and `signoff sim signoff/korladder.toml startup --corner tt` meets its 500 ns row at 382.48 ns). The wake-up row (3.0 us) counts from EN, so the added 250 to 330 ns comes straight off its margin. Before the change it read 2.55, 2.65 and 2.50 us. The top bench was not run again with this detector.

## Measurements
We ran a copy of the bias_startup netlist at tt by hand with ngspice and saved the inputs of the decision NOR:

| Node crosses half of AVDD | After EN (ns) | On the 10 us ramp (AVDD, V) |
|---|---|---|
| goodb falls (core current good) | 213 | 1.19 |
| al falls (AVDD good) | 483 | 2.912 |
| rl falls (REFTOP present) | 560 | 1.26 |

On enable the REFTOP check is the last to settle, and the AVDD comparator follows close behind. Both output nodes are preset to AVDD and discharged by a 0.25 uA copy of the core current (XMC6, XMQ6), and al also carries the gate of XMH. The loads of both comparators are 10 um long and slew at their half of the tail current. On the ramp the AVDD comparator sets the figure. That it trips at 2.912 V at all three corners, with three different ramp slopes, points to a static effect of the rising supply more than to a lag, and this was not traced further.

## Attempt
XMC6 and XMQ6 widened from 1.2 um to 4.8 um (1 uA sinks), same hand-run copy at tt: bias_ok 488 ns after EN and 2.879 V on the ramp, but start_ns rose from 382 ns to 514 ns, past the 500 ns start-up row. We did not keep the change.

## Status
Open. The next step is to cut the comparators' node capacitance rather than take more current from ng: shorter loads (about 1 / 4 um at the same gm/ID, with the offset sigma at AVDD rising from about 2 mV to about 2.6 mV) and XMH driven through a small inverter, so that al carries one gate.

As built: [bias](bias.md).
