# CI time with the deglitch hold and the small-step comparison

## Problem
The clean-clone CI run of commit 4e4da18 spent 2323 s in the korladder spec runs and 507 s in its faults, far over the 30 minutes that CI may take on 8 cores. Its tail was the model bench at ss_cold (1290 s). The bench ran the settle deck on the transistors (9 min) and then the small-step deck on the transistors (10 min) one after the other, after its block runs. The settle bench itself took 658 s at ss_cold.

signoff starts the runs in the order of the rows that need them, so the 60 linearity samples fill the cores for the first ten minutes and the model bench at ss_cold started 17 minutes into the run.

## Measurements
Each run below is one `signoff sim signoff/korladder.toml BENCH --corner C` on a copy of the tree with the change, with other runs on the machine.

| Change | Bench and corner | Wall time (s) | Figures |
|---|---|---|---|
| KLU | settle, ss_cold | 142 | 683 / 624 ns, as before |
| KLU and a 10 ns maximum step | settle, ss_cold | 98 | 680 / 623 ns |
| KLU | startup, ss_cold | 3 | timestep too small at 26 ns |
| KLU | linearity, tt, nominal | 151 | no operating point |
| none | linearity, tt, nominal | 66 | INL 0.0299 LSB |
| KLU in both transistor decks, run beside the block runs | model, ss_cold | 194 | model_settle and the small steps as before |

## Fix
- benches/settle.sp and benches/model_steps_transistors.sp use KLU with their 2 ns maximum step, which keeps every figure.
- The model bench starts its two transistor decks at once, beside its block runs, since they take nothing from them.
- startup and linearity keep the default solver.

## Result
The clean-clone CI run of commit 7ecb573 took 2044 s of wall time and 177.6 minutes of CPU, with the same figures as the run of 4e4da18. The model bench at ss_cold no longer sets the end of the spec runs. The path is now the linearity samples (about ten minutes), the top bench at the three corners (about 11 minutes each, with the glitch and model benches beside them) and the faults' top run at tt (500 s), so the 30-minute aim is still missed by about four minutes. The top bench's waveform at tt holds 23 846 time points against 18 833 in [the top bench note](korladder-top-runtime.md), about 800 more after each code change, and each point costs about 21 ms against 14 ms, with the deglitch hold, the thirteenth shifter and the divider detector in the netlist. That is where the next attempt must look.

## For the next attempt
We ran the top deck of the CI run of 7ecb573 at tt by hand with ngspice, four copies at once, each with one change. The extractor was not run on them.

| Change | Wall time (s) | Time points | iavdd_ua |
|---|---|---|---|
| none | 631 | 23 847 | 547.57 |
| `set xtrtol=4` | 502 | 18 444 | 547.59 |
| `set xtrtol=2` | 554 | 20 803 | 547.58 |
| `method=trap` | 529 | 19 975 | 547.58 |

`xtrtol=4` cuts a fifth of the run at tt. It has not been run at ss_cold or ff_hot, where `xtrtol=7` stopped with a timestep too small ([the top bench note](korladder-top-runtime.md)), and a fifth of the top bench alone would still leave the run near 30 minutes.

## Second attempt
The top and glitch decks now set `xtrtol=4`. With `signoff sim signoff/korladder.toml BENCH --corner C` at the three corners (six runs at once) both converged everywhere. READY margin, code error and active current moved by under 0.02 %, and the glitch peak at ff_hot by 5 % (1.374 against 1.309 LSB, limit 4). The clean-clone CI run of commit ef4a504 took 1831 s of wall time and 162.8 minutes of CPU, which still misses the 30-minute aim by 31 s. The spec runs took 1424 s and the faults 391 s.

## Third attempt
We timed every bench of the korladder configuration once at each locked
corner (`signoff sim signoff/korladder.toml BENCH --corner C -j 1`, four at
a time beside three other simulations, so each figure is slower than on an
idle machine) and put the times through the order in which signoff starts
the runs.

| Bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|
| top | 470 | 475 | 421 |
| glitch | 313 | 346 | 322 |
| model (wall; CPU about twice that) | 203 | 226 | 170 |
| startup | 205 | 224 | 216 |
| powerdown | 143 | 156 | 119 |
| settle | 134 | 148 | 127 |
| stability | 92 | 101 | 94 |
| linearity, one sample | about 45 | about 90 | about 50 |

The glitch rows are the project's own and come last, so the glitch runs
start only when the top runs free their cores, and they end the spec runs.
Everything started before them sets when that is, and the 60 linearity
samples are the largest share.

The linearity sweep at ss_cold took 74 s alone against 25 s at tt with the
same 6300 Newton iterations: Sparse spent 47 s factoring against 6 s, its
pivot order filling in badly at that corner. Run by hand with ngspice on the
deck that signoff wrote for ss_cold sample 1:

| Options added | Wall time (s) | Factor time (s) | Largest change of any code's output |
|---|---|---|---|
| none | 74 | 47.4 | |
| `pivrel=1e-2` | 83 | 51.0 | |
| `pivrel=1e-4` | 78 | 48.4 | |
| `klu` | stopped at the third code, singular matrix | | |
| `klu rshunt=1e15` | 27 | 3.3 | 0.01 uV |
| `klu rshunt=1e12` | 25 | 3.7 | 1.1 uV |
| `rshunt=1e12` | 34 | 8.3 | 1.1 uV |

## Changes
- benches/linearity.sp uses KLU with a 1e15 Ohm shunt on every node. All 60
  samples at the three corners converge with the figures of the last CI run
  (DNL 0.028, 0.027, 0.034 LSB and INL 0.79, 0.78, 0.77 LSB), in about 30 s
  a sample, and so does the nominal sweep at all ten crossings, each figure
  within 0.0001 LSB of runs/crossings.txt.
- benches/startup.sp drops the 5 fF pin capacitors on CLK and EN, which cost
  the top bench two fifths of its time points, and uses KLU with the same
  shunt (KLU alone stopped at 2 us). At tt it took 96 s against 205 s, with
  start_ns 383.11 against 382.97 ns; 397.4 and 371.9 ns at ss_cold and
  ff_hot.
- The glitch bench raises EN at 1.026 us instead of 2.026 us and steps the
  code from 4.5 us, 1.5 us earlier, since READY is high by 4.0 us at every
  corner and crossing. At ss_cold its peak is 0.14521 against 0.14522 LSB
  with 6 % fewer time points.

Put through the same start order, these take the spec runs from about
1230 s to about 960 s on the times above.

## Result
The clean-clone CI run of commit 0054e67 took 1511 s of wall time and
131 minutes of CPU, against 1831 s and 162.8 minutes for ef4a504, with the
same figures to the digits of the README except bias start-up at ss_cold
(397.4 against 397.5 ns) and the nominal SFDR at tt (79.2 against 79.4 dB).
The korladder spec runs took 1064 s against 1424 s, and its planted faults
424 s against 391 s. The 30-minute aim is met with about five minutes to
spare.

As built: [korladder](../../README.md).
