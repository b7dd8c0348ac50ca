# Testbench hang on a missing edge

With a deliberately broken copy of the sequencer, in which a falling bias_ok no longer cleared buf_en, the testbench never finished. The hold-window check waits for buf_en to rise, and that edge never came.

A watchdog now ends the run at 20 us of simulated time, counts one more failure and prints the count. A full passing run ends at about 9 us.

As built: [sequencer](sequencer.md).
