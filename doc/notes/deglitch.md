# Deglitch hold

A transmission gate between the fine tree's output (fine_out) and the output
buffer's input (held), with a 2 pF cap_cmim hold capacitor on held. The cell
and its drive are built, but the cell is not yet placed in dac_core, which
passes fine_out straight to the output buffer: placed, it missed two figures
at ff_hot (below). The
sequencer drives it as track through a thirteenth level shifter, cleared with
the others by the DVDD monitor's hold.

| Edge of CLK | Action |
|---|---|
| k | the sampled code differs from code_q: track falls and the switch opens |
| k+1 | code_q loads the new code; shifters and trees switch, and their kicks land on fine_out |
| k+5 | track rises (HOLD_CYCLES = 4); held moves to fine_out through the tree's resistance |

track stays high through reset, wake-up and power-down, so the wake sequence
and the power-down pull-down are unchanged, and in a static output the switch
carries no current. The switch is 1 um a side at L = 0.45 um. The dummies on
each side are driven by the opposite phase. The held side's NMOS dummy is
0.6 um, set by the deglitch_hold bench, because the input side sits behind
the fine tree and takes less than half of the switch's charge.

Figures (`signoff sim`, schematic blocks with the drawn fine core extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge step on held when the switch opens, worst of 0.432, 0.912, 1.420 V (mV, deglitch_hold) | 0.10 | 0.07 | 0.11 |
| Code-change glitch peak, worst step (LSB, glitch, hold placed) | 0.20 | 0.12 | 50.5 |
| Code-change glitch area, worst step (nV*s, glitch, hold placed) | 0.044 | 0.029 | 1.48 |
| Full-scale settling from the sampling edge (ns, settle, hold placed) | 494 | 665 | |

With the hold placed, two figures miss at ff_hot. The 0 to 1023 step
overshoots by 50.5 LSB, because held jumps by 1 V through the hold's RC of
a few ns once the switch closes and the output buffer overshoots a step that
fast (1023 to 0 undershoots by 10 LSB). In the powerdown bench's DVDD-ramp
case, with EN low, the switch closes as the DVDD monitor releases the
shifters and VOUT peaks at 1.18 mV against the 1 mV limit of pd_output.

The first cut and its charge error are in [deglitch-charge.md](deglitch-charge.md).
