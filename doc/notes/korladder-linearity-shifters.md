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
None yet. The bench is back to AVDD-level sources through 100 Ohm, with its
dac_core instance renamed (see the operating-point note). A way forward is
to take the monitor's DC trouble apart first (its kick node is held only by
the diode XPD at zero current), then to give the sweep a per-point budget
that does not fall back to gmin stepping at each latch flip.

## Result
The linearity rows still rest on the AVDD-level sources. The stability bench
now drives every gate through 1 kOhm (pm_even, pm_odd, pm_out 91.9, 91.9,
77.5 deg at tt, 95.1, 95.1, 79.7 at ss_cold and 84.9, 84.9, 73.6 at ff_hot,
`signoff sim signoff/korladder.toml stability --corner C`).
