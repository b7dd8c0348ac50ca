# Interstage buffer: open-loop gain at ff_hot

The first cut used a plain NMOS mirror load (L = 10 um, W = 32 um) and a 25 uA second stage. The DC bench (buffer_interstage_dc) read A0 = 75.8 / 78.3 dB at tt and 69.4 / 70.8 dB at ff_hot (0.400 V / 1.424 V input). Two causes were found in an operating point at ff_hot:

- the 32 kOhm fine-string load limits the second stage to gm5 x 32 kOhm, about 15 dB
- the load's gds doubles at 125 C (0.73 uS against 0.36 uS at tt) and sets the first-stage gain to 54 dB

Attempts, all on buffer_interstage_dc:

| Attempt | Change | A0 at ff_hot (low / high) |
|---|---|---|
| 1 | plain mirror load, 25 uA second stage | 69.4 / 70.8 dB |
| 2 | wide-swing NMOS cascode on the load, bias diode W = 3 um | 71.2 / 72.5 dB |
| 3 | cascode bias retuned (W = 2.5 um), second stage 35 uA | 75.0 / 76.8 dB |
| 4 | second stage 70 uA (set by the rising slew, see the slew note) | 79.9 / 82.4 dB |
| 5 | second stage 80 uA with the adaptive pull-up, cascode compensation | 81.2 / 84.3 dB |

In attempt 2 the cascode bias left the lower load device at 0.35 V, below its 0.40 V saturation voltage. Attempt 3 had the opposite problem at ff_hot, where the second-stage gate (n1) is only 0.21 V above the cascode source. Note that n1 sits at VGS of the driver, and the driver's VGS falls faster with temperature than the long-channel bias diode's.

Attempt 4 missed the 80 dB target by 0.1 dB. Attempt 5 meets it with 1.2 dB to spare at 0.400 V input, ff_hot.

As built: [buffer_interstage](buffer_interstage.md).
