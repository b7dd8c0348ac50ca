# Deglitch hold: charge left on the held node

## Problem
The first cut had a 2 um switch with half-size dummies (1 um) on both sides.
In the glitch bench at tt the output fell by 0.6 mV (code 511) to 0.9 mV
(codes 31 and 0) when the switch opened and stayed there through the hold, so
every rising step started below its old level: peak 1.07 LSB and area
0.258 nV*s, against 0.3 nV*s. A run saving held, fine_out and the switch
drive showed the cause: fine_out is kicked by +18 mV as the switch opens while
the switch still conducts, and the old shifter's track output falls about 2 ns
before trackb rises.

The block bench first read only -0.11 mV, because it put 1 pF on the switch's
input. The fine tree's output carries tens of fF, so the bench now uses
100 fF, and then reads -0.82 mV at 0.432 V, as the whole circuit does.

## Fix
The switch's charge scales with its width, and the tracking resistance is set
by the tree's kiloohms, so the switch went to 1 um a side. The held side's
NMOS dummy was then set by the deglitch_hold bench at tt:

| Held-side NMOS dummy | 0.5 um | 0.6 um | 0.7 um |
|---|---|---|---|
| Step on held, 0.432 / 0.912 / 1.420 V (mV) | -0.29 / -0.18 / -0.16 | +0.05 / +0.10 / +0.07 | +0.33 / +0.34 / +0.25 |

## Result
With 0.6 um the step was 0.02 to 0.11 mV at tt, ss_cold and ff_hot, and the
glitch bench at tt gave a peak of 0.20 LSB and an area of 0.044 nV*s. Once
the shifters' edges were matched, the same dummy left +0.23 to +0.42 mV, and
the deglitch_hold bench at tt then read:

| Held-side NMOS dummy | 0.4 um | 0.5 um |
|---|---|---|
| Step on held, 0.432 / 0.912 / 1.420 V (mV) | -0.28 / -0.22 / -0.12 | +0.03 / +0.04 / +0.09 |

The dummies are now all half size, and the step is under 0.1 mV at the three
corners (runs/deglitch.txt).
