# Linearity sweep through the level shifters: no operating point

## Problem
The linearity bench drives the trees' code lines from AVDD-level sources
through 100 Ohm, in place of the level shifters. We tried to drive the
macro's own shifters and DVDD monitor instead: benches/linearity.sp
instantiated spice/korladder.spice, the ten code bits came from DVDD-level
sources in Gray order through 1 kOhm each, and bias_en, buf_en and track were
tied to DVDD through 1 kOhm, as the sequencer leaves them once READY is high.

## Measurements
All from `signoff sim signoff/korladder.toml linearity --corner C --samples 0`
with the bench so changed, or from that run's deck with `op` in place of the
sweep (run by hand in build/, for the search only):

- tt: no operating point. Dynamic and true gmin stepping and source stepping
  fail, and the transient operating point stops with a timestep too small
  (441 s). The same happens with the schematic fine core (`--schematic`).
- ff_hot: the operating point converges, but every Gray step flips one latch
  and each point falls back to gmin stepping; the sweep reached index 384 in
  622 s and stopped with a timestep too small at REFTOP. The sweep without
  shifters takes 45 s.
- Nodesets on every latch node (a, b, x, y, z, both outputs) of all 13
  shifters, on the monitor's sense, senseb, kick, okb and hold, and
  `itl1=1000` or `itl2=500` did not bring the operating point at tt.
- The shifters and the monitor alone converge at once, also with the sweep's
  tolerances. The old bench with one shifter added converges; the old bench
  with the DVDD monitor added, driving nothing, does not, and neither does the
  monitor with two shifters and the bench's sources without dac_core. So the
  monitor's DC point in a large matrix is the trigger, not the shifters'
  drive of the trees. KLU in place of Sparse, `gmin=1e-15` and the default
  abstol changed nothing.
- Ramping both supplies with the sweep variable over 40 points ahead of
  code 0 also failed at the first point (AVDD 33 mV).

## Fix
The monitor is left out and its hold output is a static level through
1 kOhm, while the ten real shifters drive the trees from DVDD-level code bits
through 1 kOhm (benches/linearity_shifters.sp). The operating point then
converges at tt and ff_hot; at ss_cold it needs a nodeset on every latch at
code 0. Each Gray step flips one latch, which takes Newton about a hundred
iterations: with the default itl2 of 50 every step fell back to gmin
stepping, and with itl2=300 a step takes up to about 3 s. The sweep
therefore takes 20 to 100 times as long as the linearity bench, 11 to
50 minutes a sample, far beyond what CI can spend on 60 samples.

## Result
`make linearity_shifters` runs both sweeps with one nominal sample at each
corner and records them in runs/linearity_shifters.txt. Both converge at every corner:

| Corner | INL, shifters / CI sweep (LSB) | DNL, shifters / CI sweep (LSB) | Smallest step, shifters / CI sweep (LSB) |
|---|---|---|---|
| tt | 0.0293 / 0.0299 | 0.00230 / 0.00229 | 0.99989 / 0.99883 |
| ss_cold | 0.0155 / 0.0155 | 0.00187 / 0.00189 | 0.99993 / 0.99915 |
| ff_hot | 0.1703 / 0.1704 | 0.00951 / 0.00938 | 0.99270 / 0.99256 |

The two sweeps agree within 0.0011 LSB in every figure, so the shifters'
drive of the tree gates moves no static figure that the rows judge. The
shifter sweep took 11 minutes at ff_hot and about 50 minutes at tt and
ss_cold, beside other runs.

The linearity rows still rest on the AVDD-level sources, and the sweep
through the shifters stays a record outside CI. The stability bench drives
every gate through 1 kOhm (pm_even, pm_odd, pm_out 91.9, 91.9, 77.5 deg at
tt, 95.1, 95.1, 79.7 at ss_cold and 84.9, 84.9, 73.6 at ff_hot,
`signoff sim signoff/korladder.toml stability --corner C`).

