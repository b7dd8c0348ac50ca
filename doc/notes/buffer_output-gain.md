# Output buffer: open-loop gain at ff_hot with the high bias current

With the driver at L = 2 um, buffer_output_dc at ff_hot read 82.2 dB at 0.400 V input with 5 uA of bias, but 79.5 dB with the 7.8 uA that the bias block delivers there. The operating point at 0.400 V showed the driver at VDS = 0.40 V against a saturation voltage of 0.21 V, with gm/gds of only 95, so the second stage gave 38.9 dB and the first stage 40.7 dB.

Two changes were tried at ff_hot with 7.8 uA, each on buffer_output_dc and buffer_output_ac:

| Change | A0 at 0.400 V | Phase margin |
|---|---|---|
| none (Rz 1.1 kOhm) | 79.5 dB | 66.6 deg |
| driver L = 3 um | 82.1 dB | 60.3 deg |
| load L = 6 um | 81.7 dB | 60.6 deg |

Both cost margin through the larger capacitance at the first-stage output or the lower mirror pole. We took the longer driver and recovered the margin with a larger nulling resistor, which moves the zero from the right half-plane into the left near 25 MHz. With Rz at rppd w = 2 um, l = 32 um, buffer_output_ac reads at least 70 degrees at every corner and buffer_output_dc at least 82.3 dB.

The zero stays above the crossover at every corner (GBW 6.1 to 8.1 MHz), so it forms no slow doublet, and buffer_output_slew settling did not change.

As built: [buffer_output](buffer_output.md).
