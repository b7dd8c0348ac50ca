# Model settling against the transistors

## 20 to 80 % slew rates make the rising edge too fast
The first cut of the model took each buffer's slew rates from the 20 to 80 % part of its full step and its time constants from a 16 mV step. At tt the model's full-scale rise settled in 301 ns against 437 ns on the transistors (model bench, fine_core extracted), an error of 31 %. The falling edge agreed within 4 %.

The interstage pair's own step showed why. Its rising edge covers 80 % of the step at about 10.6 V/us, comes within 50 mV, then dips by about 370 mV and recovers, so it settles to 0.5 mV in 374 ns although the 20 to 80 % rate would allow about 250 ns. The falling edge slews evenly and has no such dip.

We now take each edge's slew rate as the one with which the model's own equation, dv/dt = SR tanh(error / (SR tau)), settles the block's full step in the time the block took, with tau from the small step. The 20 to 80 % rates are still printed. At tt the model then settled in 406 ns rising and 442 ns falling against 437 and 404 ns, 9.4 %. At ff_hot it was 15.5 % (327 ns against 283 ns rising), just outside the row.

## A resistor in place of the coarse trees
The pair's block run drove its inputs through 3.2 kOhm of rppd standing for the coarse trees. At ff_hot the pair alone settled its rising step in 301 ns, slower than the whole circuit's 283 ns, while at tt it was faster (374 ns against 437 ns). The trees' switch capacitance and their on-resistance at each corner set the pair's recovery, and a fixed resistor has neither.

The pair's block run now takes its inputs from the coarse string through the real trees, switched at AVDD level through 1 kOhm, and makes its small step by moving both references 16 mV. The model settle error is then 3.0 % at tt and 3.5 % at ff_hot (model bench, fine_core extracted). The figures at every corner are in [the model note](model.md).
