# Interstage buffer: output excursion at wake-up

In the whole-circuit testbench the DAC output did not rise cleanly to its held code when the buffers were released (see the note on the wake excursion of the DAC). A copy of the top testbench that saved the buffers' internal nodes over the first wake (code 1023 held) was run at ss_cold with the cascode compensation already in place. It showed three causes:

- While powered down the buffer output floated. It followed AVDD up during the supply ramp, and both ends of the fine string sat at 2.35 V before the buffers were enabled. The output buffer followed them to 2.54 V.
- The bias node pb falls slowly at ss_cold (about 1 us from enable to 2.13 V), because 4 uA charges the gates of the tail and the pull-up. Until the tail conducts, nothing holds the output.
- Once the tail conducted, XM4 pulled s1 down from the level it had floated to. Cc dragged the output with it to 0.01 V, and the output took another 800 ns to return.

The fix parks two more nodes while en is low. An NMOS switch (XNP) holds out at inp, and XNS holds s1 at vss, so Cc is charged to within about 0.34 V of its operating voltage. The pull-up is now entirely the adaptive mirror XM9, and the fixed XM6 has been removed. The pull-up therefore cannot conduct before the first stage does, and it turns off as soon as out rises above inp.

The parking switch ties the two interstage outputs to their input taps while powered down, so the fine string then carries about 1 uA from the coarse string. That current comes from the references and not from AVDD.

Fine string end n0 over the first wake at ss_cold (scratch copy of the top testbench, buffers enabled at 2.98 us, READY at 4.78 us, final value 1.4216 V):

| Time | Unparked, split pull-up | Parked, mirror pull-up only |
|---|---|---|
| 2.90 us | 2.352 V | 1.397 V |
| 3.60 us | 2.378 V | 1.427 V |
| 3.80 us | 2.395 V | 1.420 V |
| 4.00 us | 0.011 V | 1.434 V |
| 4.20 us | 0.210 V | 1.4229 V |
| 4.40 us | 1.162 V | 1.4224 V |
| 4.60 us | 1.283 V | 1.4217 V |

A variant that kept half of the pull-up on pb (XM6, 40 uA) and parked the same nodes still dipped to 1.352 V at 4.0 us and was 0.9 mV from its final value at 4.8 us, after READY.

The top testbench at ss_cold (schematic) with this change reads wake_us = 2.75 us, ready_margin_ns = 294 ns at both wakes (code 1023 and code 0 held) and error_max_lsb = 0.017. Before the parking, with the split pull-up, the same run gave ready_margin_ns = -232 ns (code 1023) and -50 ns (code 0).

As built: [buffer_interstage](buffer_interstage.md).
