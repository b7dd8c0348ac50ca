# Output excursion during wake-up

In the first whole-circuit runs the output did not rise cleanly to its held code when the buffers were released. In the top bench at tt (schematic) with code 1023 held it sat near 0.40 V for about 0.7 us, overshot to 1.58 V and was back within 0.5 LSB only 29 ns before READY. At ss_cold it had not settled 1 us after READY (ready_margin_ns read -1000), and wake_us was 3.75 us.

The cause was the start-up of the interstage buffers. While powered down their first-stage output was parked at VSS, their output floated up with the supply, and the 22 pF Miller capacitor had to be slewed back once they were enabled.

The interstage buffer now parks its output at its input and the cascode node that carries the Miller capacitor at VSS, and its pull-up cannot conduct before the first stage does (doc/notes/buffer_interstage-wake.md). The top bench at ss_cold then gave a READY margin of +294 ns at both wakes and wake_us of 2.75 us. The output buffer still overshoots to about 1.77 V some 170 ns after enable at ss_cold, well before READY.

As built: [korladder](../../README.md).
