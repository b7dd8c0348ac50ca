# Interstage buffer: overshoot after a rising full-scale step

The whole-circuit settling testbench (settle, schematic) missed its 1000 ns limit at ss_cold with 1114 ns on the rising step from code 0 to 1023. A copy of that testbench that also saved the buffers' internal nodes showed what happened at ss_cold:

- For about 150 ns after the step the first-stage output n1 fell from 0.85 V, the driver's VGS at ss_cold, to 0.2 V. The Miller capacitor tied n1 to the output, so both ends of the fine string first moved down by up to 100 mV.
- The output then rose at about 2 V/us with the driver off, limited by the 56 uA pull-up charging Cc and the load.
- At the end of the slew n1 had to climb back by 0.64 V through the same 22 pF while the pull-up kept charging the output. n0 reached 1.70 V against a 1.42 V target.

The block testbench hid most of this because it biases the buffer with 5 uA, while the bias core delivers 4.0 uA at ss_cold. With 4 uA in a scratch copy of buffer_interstage_slew, the first cut overshot by 350 mV at ss_cold.

Two changes fix it:

- Cc now returns to the cascode source s1 of the load instead of to n1 through the nulling resistor. n1 no longer carries the Miller charge and moves within a few tens of nanoseconds.
- The pull-up (XM9, 80 uA) is a mirror of the load's diode-side current through XM7 and XM8. In a rising slew that side carries the whole tail, so XM9 doubles and the driver does not have to turn fully off. In a falling slew XM9 turns off and the driver sinks less.

Whole-circuit settling to 0.5 mV (settle, schematic, rising / falling step):

| Corner | First cut | Split pull-up (40 uA mirrored, 40 uA from pb) | Mirrored pull-up only, parked (as built) |
|---|---|---|---|
| tt | 723 / 407 ns | 411 / 344 ns | 445 / 369 ns |
| ss_cold | 1114 / 554 ns | 594 / 512 ns | 631 / 551 ns |
| ff_hot | 413 / 268 ns | 281 / 328 ns | 295 / 409 ns |

The split version settles faster but fails at wake-up (see the wake note).

Note that in a rising slew Cc pushes s1 up by as much as 0.4 V, because the output-side cascode cuts off. The output first rises faster than Itail / Cc and then stalls, or dips by some tens of millivolts, while s1 returns. The 20 to 80 % slew figure of buffer_interstage_slew therefore overstates the sustained rate, and settling time is the figure to watch.

As built: [buffer_interstage](buffer_interstage.md).
