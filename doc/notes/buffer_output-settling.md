# Output buffer: slow settling tail from the bias node

The first cut built every PMOS current source from L = 2 um units (W = 14 um a unit). The full-scale step in buffer_output_slew at tt settled to 0.5 mV in 221 ns rising and 201 ns falling, although the loop had 71 degrees of margin and no doublet showed in its loop gain.

A 10 mV step at tt left a tail of about 0.25 % of the step with a 45 ns time constant. The bias node pb moved by 0.14 mV for that step and decayed with the same time constant. Output and tail swings couple into pb through the gate-drain capacitance of the tail source and of the second-stage PMOS, and pb recovers through 1/gm of the 5 uA diode into the gate area of all 20 units.

We rebuilt the units at L = 1 um (W = 6.5 um, still gm/gds near 680), which cuts the gate area on pb by four and the coupling by two. The 10 mV tail is gone, and buffer_output_slew at tt then read 176 ns rising and 140 ns falling.

As built: [buffer_output](buffer_output.md).
