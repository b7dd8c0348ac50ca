# Deglitch hold

A transmission gate between the fine tree's output (fine_out) and the output
buffer's input (held), with a 2 pF cap_cmim hold capacitor on held, placed in
dac_core. The sequencer opens it around every code change once READY is
high, so the kicks of the level shifters and trees land on fine_out while the
output buffer holds the old level.

| Edge of CLK | Action |
|---|---|
| k | the sampled code differs from code_q: trackb rises and the switch opens |
| k+1 | code_q loads the new code; shifters and trees switch, and their kicks land on fine_out |
| k+5 | trackb falls (HOLD_CYCLES = 4); held moves to fine_out through the tree's resistance |

trackb reaches the switch through a thirteenth level shifter, cleared with
the others by the DVDD monitor's hold. Its output is trackb on the AVDD side
and its complement track, so a cleared shifter leaves the switch closed.
trackb is low through reset, wake-up and power-down, and in a static output
the switch carries no current.

The switch is 1 um a side at L = 0.45 um, under 2 kOhm from 0.400 to
1.424 V. The dummies on each side are half size and driven by the opposite
phase. Half size is right only because the shifter's true and complement
edges now arrive within 0.15 ns of each other.

When the switch closes after a full-scale change, held moves by 1 V within
about 40 ns, and the output buffer sees a step rather than the interstage
buffers' ramp. Its tail was cut to 25 uA so that such a step does not
overshoot ([the output buffer note](buffer_output-overshoot.md)).

Figures (`signoff sim`, schematic blocks with the drawn fine core extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge step on held when the switch opens, worst of 0.432, 0.912, 1.420 V (mV, deglitch_hold, runs/deglitch.txt) | 0.092 | 0.087 | 0.071 |
| Code-change glitch peak, worst step (LSB, glitch) | 0.26 | 0.20 | 1.30 |
| Code-change glitch area, worst step (nV*s, glitch) | 0.072 | 0.060 | 0.145 |
| Full-scale settling from the sampling edge (ns, settle) | 513 | 681 | 478 |
| Full-scale settling without the hold (ns, settle, earlier netlist) | 437 | 621 | 431 |

The glitch figures were read with a 0.6 um held-side dummy, before the
dummies went to half size; the CI run gives the figures of this netlist. The
hold costs 50 to 80 ns of full-scale settling, because the output buffer
starts to move only when the switch closes, 250 ns after the sampling edge.

The first cut and its charge error are in [deglitch-charge.md](deglitch-charge.md).
