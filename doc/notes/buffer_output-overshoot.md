# Output buffer: overshoot on a fast rising step

## Problem
With the deglitch hold placed, the output buffer no longer follows the
interstage buffers' ramp. When the switch closes after a full-scale code
change, held moves by 1 V within about 40 ns, and the buffer sees a step. In
the glitch bench at ff_hot the 0 to 1023 step overshot by 48.6 LSB
(`signoff sim signoff/korladder.toml glitch --corner ff_hot`, hold placed,
matched shifters), while tt read 0.26 LSB.

The buffer's own slew bench shows it alone. A new figure, the overshoot past
the final value after the step through 4 kOhm and 1 pF, read 34 mV at tt and
61 mV at ff_hot on the rising step and nothing on the falling one
(`signoff sim runs/blocks.toml buffer_output_slew`).

## Cause
In a rising slew the whole tail current flows into the mirror, and XM4 pulls
n1 down. The output can then rise only as fast as XM6 charges the load and
Cc together. If the tail current is larger than XM6's current divided by
1 + CL/Cc, XM5 turns off and n1 falls to ground. When the output arrives,
n1 must climb back to XM5's gate voltage, and Cc couples that climb onto the
output. With a 35 uA tail against 60 uA in XM6, 2 pF of load and 2.4 pF of
Cc, the limit is 33 uA, so n1 collapsed at every corner.

## Fix
The tail went from seven units (35 uA) to five (25 uA), below the limit with
about 30 % to spare. The pair and the load keep their sizes and run at gm/ID
7 and 9. The load's lower gate voltage also brings dm closer to XM5's gate,
which lowers the offset by about 40 % (-0.63 to -0.38 mV at tt).

## Result
From `make buffer_output` (runs/buffer_output.txt):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Overshoot, rising step, 35 uA tail (mV) | 34.0 | | 61.3 |
| Overshoot, rising step, 25 uA tail (mV) | 0.000 | 0.000 | 0.001 |
| Slew, rising / falling (V/us) | 10.4 / 10.7 | 7.06 / 7.34 | 16.0 / 16.1 |
| Settling to 0.5 mV, rising / falling (ns) | 210 / 211 | 278 / 273 | 146 / 155 |
| Phase margin, lowest level (deg) | 79.6 | 81.6 | 76.3 |
| Offset (mV) | -0.38 | -0.26 | -0.65 |

A 30 uA tail left 8.7 mV at ff_hot. The slower slew adds about 40 ns to the
buffer's own full step at tt. The buffer draws 8 uA less.
