# d_cosim output delay

The first smoke run showed every output falling 1.45 ns after EN went low, although the bridges were set to 100 ps and 200 ps. d_cosim has an output delay parameter of its own (delay) with a default of 1 ns.

The model line now sets delay=100p, a clock-to-output delay of a small standard cell. EN low now clears bias_en, buf_en and READY 0.55 ns after EN crosses DVDD/2.

As built: [sequencer](sequencer.md).
