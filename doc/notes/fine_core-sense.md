# fine_core: follower sense point

## Problem
In the first drawing of the core each follower's feedback gates (XM2) took out from the top of the out trunk, a 0.3 um Metal5 line on the outer side of the buffer. The output stage's 80 uA ran from XM9 in the PMOS row down the same trunk to XM5 in the NMOS row, and the string was fed from the NMOS channel's out track. The loop therefore held the trunk's top at the input, and n0 and n32 sat below it by the drop along the trunk and tracks.

The sign-off extraction is capacitance only, so none of the configurations saw it. With Magic's capacitance extraction n0 and n32 stayed within 0.18 mV of their inputs at tt.

## Measurements
We added runs/fine_core_rc.toml, which extracts fine_core with its wire resistances, and benches/core_sense.sp, which prints n0 - ineven and n32 - inodd at six codes. At tt, on the layout as first drawn:

| Code | n0 - ineven (mV) | n32 - inodd (mV) |
|---|---|---|
| 16 | -4.93 | -5.04 |
| 48 | -5.03 | -4.92 |
| 528 | -4.88 | -4.98 |
| 1008 | -4.95 | -4.84 |

The two ends differ by about 0.11 mV, and the sign of that difference follows the parity of the coarse segment. The fine string's current reverses with the parity, which moves the output stage's current in the trunk. The nominal sweep of benches/linearity.sp on the same layout shows it at every coarse boundary:

| Run (first drawing, tt, nominal) | Boundary DNL, mean (LSB) | DNL, worst (LSB) | INL, worst (LSB) |
|---|---|---|---|
| with wire resistance | 0.1116 | 0.1125 (code 32) | 0.1142 |
| capacitance only | 0.0017 | 0.0024 (code 32) | 0.0503 |

The commands, run on a copy of the tree with the first drawing:

    signoff sim runs/fine_core_rc.toml core_sense --corner tt --samples 0
    signoff sim runs/fine_core_rc.toml linearity --corner tt --samples 0
    signoff sim runs/fine_core_rc.toml linearity --corner tt --samples 0 -D parasitics=c
    python3 -m korladder.boundaries rc=RC_SWEEP c=C_SWEEP

where RC_SWEEP and C_SWEEP are the linearity.dat files of the two sweeps.

## Fix
- The feedback gates sit on a net of their own in the layout (inn in the device table of layout/fine_core.py). Its track runs in the pair channel to the buffer's inner edge and then on Metal4 and Metal5 to the top of the string's end bar, where no current flows. The feed from the output stage lands at the bottom of the same bar. inn and out are still one node in the netlist, so LVS needs no netlist change.
- XM5 moved to the inner end of the NMOS row, below XM9. A 2 um Metal5 strap joins the two out tracks next to them, with two Via4 at each end and two Via2 exits on each device's drain bar. The trunk still joins the out tracks and the capacitor's bottom plate, but carries almost none of the output current.
- The pair channel now reads avdd, n1, inp, inn, dm, tail, so that inp and inn lie side by side with each drain beside its own gate.

## Result
With wire resistances the followers' error is now 0.04 to 0.08 mV larger than with capacitance only, at every code and corner, and the two ends agree within 8 uV. The DNL at the coarse boundaries moves by at most 0.0018 LSB. Every figure is in [the fine_core note](fine_core.md) under "Sense wires".
