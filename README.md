# korladder

korladder is a 10-bit, 1 MS/s setpoint DAC for the on-die droop detectors of a
processor or accelerator, on IHP SG13G2. It sets the trip level of a supply
comparator, so its main figures are DNL, INL and wake-up time. The analog core
runs on AVDD (3.0 to 3.6 V) with sg13_hv devices and rppd resistors, the
sequencer on DVDD (1.2 V), over -40 to 125 C.

The DAC is a buffered two-step resistor string. A 32-unit coarse string between
REFBOT (0.400 V) and REFTOP (1.424 V) gives an adjacent tap pair through odd
and even transmission-gate trees. Two matched interstage buffers force that
pair across a 32-unit fine string, and a fine tree and an output buffer drive
VOUT into 2 pF. At each coarse boundary one buffer keeps its tap and the fine
code reverses, so DNL there is only the buffers' offset difference over 32.
One LSB is 1.0 mV.

```
 CODE[9:0] EN CLK (DVDD)                       bias_ok, dvdd_ok
      |     |   |                      +---------------------------+
   +--v-----v---v--+  code_q, bias_en, buf_en   +-------------+----+
   |   sequencer   |--------------------------->| 12 level shifters | dvdd_monitor
   +-------+-------+                            +--+----------+-----+
           | READY                                 | c[4:0]   | f[4:0]
 REFTOP -+ coarse_string (32 x 250 Ohm) +- REFBOT |          |
      tree_odd <----------------------------------+          |
         |         tree_even <-----------------------+       |
   +-----v---------------v-----------------+                  |
   | fine_core: buffer_interstage x2       |                  |
   |   n32 o--- fine_string (32 x 1 kOhm) ---o n0             |
   +---------------------+-----------------+                  |
                         | n0..n32                            |
                     tree_fine <------------------------------+
                         |
                   buffer_output ---> VOUT (2 pF)      bias ---> three buffers
```

| Block | File | Content |
|---|---|---|
| coarse_string, fine_string | spice/*_string.spice | rppd units with end dummies, written by tools/regular.py |
| tree_even, tree_odd, tree_fine | spice/tree_*.spice | transmission-gate trees, written by tools/regular.py |
| buffer_interstage | spice/buffer_interstage.spice | two-stage Miller follower, PMOS input, 2000 um2 pair |
| buffer_output | spice/buffer_output.spice | two-stage Miller follower with the VOUT pull-down |
| bias | spice/bias.spice | beta multiplier with start-up, power-down and bias_ok (core current and AVDD detector) |
| level_shifter, dvdd_monitor | spice/*.spice | DVDD-to-AVDD latches, held off while DVDD is absent |
| fine_core | spice/fine_core.spice, layout/fine_core.py | both interstage buffers and the fine string, drawn; see below |
| dac_core, korladder | spice/*.spice | the levels above the leaf blocks |
| sequencer | rtl/sequencer.sv | synchronisers, code register, wake-up counters |
| model | model/korladder.va, korladder/model.py | Verilog-A model of the DAC and the bench that sets and judges it; see below |

Each block has its benches in benches/ (named after the cell), its sizing plan
in sizing/, and one as-built note in doc/notes/ that links its problem notes.
`make BLOCK` prints the sizing and runs the block's benches at the three
corners (runs/blocks.toml), recording them in runs/BLOCK.txt.

## Layout

fine_core is drawn by layout/fine_core.py (gdstk, with the kit's PCells made
one at a time through KLayout's Python module) into build/gds/fine_core.gds.
The two interstage buffers are mirrored about the fine string; each input pair
is one common-centroid row with dummies (D ABBA x4 D), and each mirror load
another (D ABBA D). The core is 539.9 x 261.6 um. In the CI run below,
signoff/fine_core.toml checks it with the kit's DRC deck (0 errors), LVS (108 devices and 41 ports
match) and Magic's capacitance extraction (4.28 pF of wiring), and judges the
locked settle row on the extracted core alone (benches/core_settle.sp).
tools/kit_rules.py measures LU.b and the wide-metal spacing rules on every
drawn GDS in CI (`make rules`); the farthest N+ from a substrate tie is
12.75 um. signoff/korladder.toml simulates the extracted core wherever a
bench instantiates fine_core.

![fine_core](doc/fine_core.png)

## Model

model/korladder.va is a Verilog-A model of the DAC, compiled by OpenVAF in
the build (`make model`). It reads the code bits as voltages and follows the
circuit: the 33 coarse taps, the even and odd trees, each interstage buffer's
offset and gain error, the fine interpolation with its reversal at odd coarse
codes, the output buffer's offset, and three slew-limited first-order state
nodes with a slew rate and a time constant for each edge. The model bench
(`python3 -m korladder.model`) takes every parameter from three block runs at
its corner (the coarse string, the extracted interstage pair in its real
coarse path and load, the output buffer into 2 pF), then compares the model's
full-scale step and four small steps (511 to 512 and 31 to 32, both ways)
with the transistors' own at the same corner and prints the nominal model's
SFDR for a 10 kHz tone. That SFDR has no mismatch in it, so it shows little
more than the code's own rounding; the lowest of 20 mismatch draws is 75.0 dB
(runs/model.txt). [The model note](doc/notes/model.md) gives
the equations, the parameters and figures at each corner, and
[the settling note](doc/notes/model-settling.md) the two first cuts that
missed.

`make model_records` (outside CI) draws 1000 model samples from the unit and
offset sigmas of 30 mismatch block runs at tt and records their INL, DNL and
yield, and the model's spectra, in runs/model.txt.

## Results

Every figure below is from the clean-clone CI run of commit 0054e67 (one
`signoff run` of signoff/korladder.toml and of signoff/fine_core.toml, both
SIGNOFF PASS). The run of commit ef4a504, before the linearity and startup
benches moved to KLU and the glitch bench was shortened, gave the same values
to the digits shown except bias start-up at ss_cold (398 ns) and the nominal
SFDR at tt (79.4 dB).
fine_core is simulated from its extracted layout wherever a bench
instantiates it (linearity, settle, top, glitch, powerdown, model, and the
core_settle row); the other blocks are schematics with the kit's junction
areas and estimated wire loads, and the stability and startup benches use
buffer_interstage from its schematic. Linearity rows are the worst of 20
fixed-seed mismatch samples at each corner. The datasheet's electrical table
(doc/datasheet.md) holds the same figures with their margins.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DNL (LSB) | 0.5 | 0.028 | 0.027 | 0.034 | met |
| End-point INL (LSB) | 1.5 | 0.79 | 0.78 | 0.77 | met |
| Smallest step (LSB) | > 0 | 0.972 | 0.973 | 0.966 | met |
| Full-scale settling, whole circuit, worse edge (ns) | 1000 | 514 | 683 | 477 | met |
| Full-scale settling, fine core alone, extracted (ns) | 1000 | 451 | 636 | 450 | met |
| Wake-up (us) | 3.0 | 2.85 | 2.90 | 2.85 | met |
| READY margin (ns) | > 0 | 541 | 316 | 683 | met |
| Phase margin, even / odd / output (deg) | 55 | 92 / 92 / 79 | 95 / 95 / 80 | 85 / 85 / 75 | met |
| Bias start-up (ns) | 500 | 383 | 397 | 372 | met |
| Power-down current (nA) | 200 | | | 170 | met |
| Power-down output (mV) | 1 | 0.0002 | 0.0000 | 0.0036 | met |
| Active current (uA) | 600 | 548 | | | met |
| Code error, whole circuit (LSB) | 1.0 | 0.026 | 0.041 | 0.16 | met |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | | | met |
| Sequencer flow: routing violations, setup and hold slack (ns) | 0, > 0, > 0 | 0, 9.50, 0.116 | | | met |
| Model against transistors, settling, worse edge (%) | 15 | 2.07 | 1.76 | 8.73 | met |
| SFDR, 10 kHz at 1 MS/s, nominal model without mismatch (dB), stretch | 60 | 79.2 | 78.7 | 79.3 | met |
| Code-change glitch, peak (LSB), own row | 4 | 0.19 | 0.15 | 1.37 | met |
| Code-change glitch, area (nV*s), own row | 0.3 | 0.049 | 0.019 | 0.086 | met |

The flow figures are the worse of its slow and fast corners with a 5 % derate.
The 20 Ohm reference sources cost about 2.6 mV at each end, a gain error that
the end-point rows do not see.

The worst INL is set by the interstage buffers' offsets rather than by the
strings. Each buffer's offset sigma is 0.20 to 0.21 mV (30 mismatch block runs
at tt, runs/model.txt), and the difference between the even and odd buffers
shifts every other coarse segment. The 1000 model draws built from those
sigmas (`make model_records`, runs/model.txt) give a median INL of 0.29 LSB,
a p99 of 0.90 LSB and a worst draw of 1.27 LSB, so the 20-sample worst of
0.77 to 0.79 LSB in the table, 0.55 to 0.61 LSB in the run of commit e3d6232
and the schematic's 1.15 LSB before the core was drawn are draws from the
same distribution. The drawn pair's split into 32
devices a side is not the reason for the lower figure: by the kit's mismatch
parameters (a hand calculation, not a run) it moves the pair's offset sigma by
about 3 %.

### Code changes

A deglitch hold (spice/deglitch.spice, [the deglitch note](doc/notes/deglitch.md))
sits between the fine tree and the output buffer: a 1 um transmission gate
with dummies and a 2 pF cap_cmim. Once READY is high, the sequencer opens it
(trackb high) on the edge that samples a new code, loads the code register one
edge later, and closes it four edges after that, so the kicks of the shifters
and trees land on fine_out while the output buffer holds the old level. The
switch's level shifter takes trackb, so a shifter cleared by the DVDD monitor
leaves the switch closed. The level shifters' true and complement edges are
matched to within 0.15 ns ([the level shifter note](doc/notes/level_shifter.md)).

The glitch bench (benches/glitch.sp, `python3 -m korladder.glitch`) steps the
whole circuit 511 to 512 and back, 31 to 32 and back, and 0 to 1023 and back,
and prints the peak and area of the output outside the interval between the
old and new levels, worst over the steps. Its two rows (peak at most 4 LSB,
area at most 0.3 nV*s) are the project's own and gate CI at every corner.
In the CI run of 0054e67 the worst peak is 0.19, 0.15 and 1.37 LSB and the
worst area 0.049, 0.019 and 0.086 nV*s at tt, ss_cold and ff_hot. Without the
hold the review measured about 48 LSB at tt.

The hold costs settling time, because the output buffer starts to move only
when the switch closes, 250 ns after the sampling edge at the 20 MHz clock.
The settle bench times each step from its sampling edge, one period before
the register moves. The worse full-scale edge now settles in 514, 683 and
477 ns at tt, ss_cold and ff_hot (CI run of 0054e67), against 437, 621 and
431 ns before the hold was placed.

### Crossings

`make crossings` runs each block's shortest bench, the stability bench and
the linearity sweep (one nominal sample) at ten crossings of the
specification's ranges (runs/blocks.toml): ss at 3.6 V and -40 C, ss at
3.0 V and 125 C, ff at 3.0 V and 125 C, ff at 3.6 V and -40 C, sf and fs at
3.0 V at both ends of temperature (DVDD 1.08 V), ss with bcs passives at
-40 C and ff with wcs passives at 125 C. The blocks are schematics, and
fine_core is extracted in the linearity sweep. All 90 runs completed, the
two DC buffer runs at ff_3v6_cold on a second run with the start described
below; the worst figures, from runs/crossings.txt, are:

| Figure | Limit or aim | Worst | At |
|---|---|---|---|
| Interstage A0 at 0.400 V (dB) | 80 | 80.98 | ff_3v0_hot |
| Interstage A0 at 1.424 V (dB) | 80 | 88.19 | ff_wcs_hot |
| Output buffer A0 at 0.400 V (dB) |  | 83.85 | ff_3v0_hot |
| bias_ok threshold, rising, highest (V) | below 3.0 | 2.7095 | fs_hot |
| bias_ok threshold, rising, lowest (V) |  | 2.7059 | sf_cold |
| bias_ok threshold, falling, lowest (V) |  | 2.6309 | sf_cold |
| bias_ok on the 100 us ramp, bias block alone, lowest (V) | above the falling threshold | 2.7477 | ss_bcs_cold |
| Low-supply guard release on that ramp, highest (V) | below the falling threshold | 1.681 | fs_hot |
| Bias start-up (ns) | 500 | 462.8 | ss_3v0_hot |
| bias_ok on the 10 us ramp (V) | below 3.0 | 2.942 | ff_wcs_hot |
| Level shifter delay, rise (ns) | 20 | 12.78 | ss_3v0_hot |
| Level shifter skew, true against complement (ns) |  | 0.212 | fs_cold |
| DVDD monitor release of hold, lowest (V) | 0.6 (plan) | 0.5455 | ff_3v0_hot |
| Phase margin, interstage (deg) | 55 | 85.64 | ff_3v0_hot |
| Phase margin, output (deg) | 55 | 73.85 | ss_bcs_cold |
| End-point INL, nominal (LSB) | 1.5 | 0.1813 | sf_hot |
| DNL, nominal (LSB) | 0.5 | 0.01094 | ff_wcs_hot |
| Smallest step (LSB) | > 0 | 0.9907 | ff_wcs_hot |

One limit is missed outside the locked corners, and it stands in
signoff/pending: the DVDD monitor releases hold below the plan's 0.6 V at fast
and hot corners (0.574 V at ff_hot, a figure of the first cut too). The two
DC buffer benches start the bias block's low-supply guard at its running
state, without which they found no operating point at ff_3v6_cold ([the sag
and ramp note](doc/notes/bias-detector-sag.md)).

### Supply ramps

`make avdd_ramp` (runs/avdd_ramp.txt) runs the whole circuit with its
sequencer and the extracted core at tt, ss_cold and ff_hot: EN high on a
100 us AVDD ramp with the references up first, a sag to 2.2 V and back, and
REFTOP arriving 2 us after AVDD. READY rises after VOUT has settled in every
case: on the ramp at AVDD 2.816 to 2.832 V and 196 to 497 ns after VOUT, on
the sag's return 202 to 460 ns after it, and with the late REFTOP 296 to
681 ns after it. The DAC holds code 1023 within 0.5 LSB down to AVDD 2.220 to
2.249 V, and bias_ok falls at 2.62 V, 0.37 V or more above that. The detector
read a good supply below about 1 V at every corner until a low-supply guard
was added ([the sag and ramp note](doc/notes/bias-detector-sag.md)).

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the
tree; the first lines of each say that it is a deliberate test bug.

| Fault | Plants | Caught by |
|---|---|---|
| buffer_output_small_cc | the output buffer's Miller capacitor at 20 x 20 um instead of 40 x 40 um | pm_out: 15.8 to 21.3 degrees at the three corners (CI run) |
| coarse_string_narrow_unit | one coarse-string unit, between taps 15 and 16, drawn 7 um wide instead of 14 um | function_tt: 15.5 LSB code error (CI run). The model moves with it: at tt its tap error is 15.4 mV, its INL 15.5 LSB against 0.003 and its SFDR 37.9 dB against 79.1 dB, while model_settle still agrees within 3.0 % (`make model_fault`, runs/model_fault.txt) |
| sequencer_short_ready_count | rtl/sequencer.sv reloads its counter to 1 instead of 0 as buf_en rises, so READY follows buf_en by 35 periods instead of 36 | the sequencer testbench (`make -C rtl tb`): READY 50 ns early and code_q moving inside the hold window in every wake, 6 failures at the first seed (CI run) |
| fine_core_wide_rail | avdd and vss tracks of the drawn core widened to 0.85 um on their 0.8 um pitch | DRC of signoff/fine_core.toml: 10 violations of M4.e (CI run) |

The sequencer testbench stops on its first failing seed with a non-zero exit,
so signoff cannot read a failure count from it under the fault; that fault is
a command entry that runs the testbench and looks for its failure message.

### CI time

`.ci/run` on a clean clone of commit 0054e67 with an empty HOME took 1511 s
(25.2 minutes) of wall time on 8 cores and 131 minutes of CPU, on an
otherwise idle machine, and ended SIGNOFF PASS for both configurations. The
CPU time is within the 180 minutes that a 2-core machine needs to finish
inside CI's 120-minute limit. The korladder spec runs took 1064 s and its
planted faults 424 s, most of it the coarse-string fault's top run at tt;
the fine_core run went on beside them. signoff starts the runs in the order
of the rows, so the 60 linearity samples go first and the project's own
glitch rows last. The linearity sweep on KLU (about 30 s a sample against up
to 90 s) took most of the gain over the run of ef4a504 (1831 s, 162.8
minutes of CPU); [the CI time note](doc/notes/korladder-ci-time.md) has the
bench times.

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

    make sim     # the whole circuit with its sequencer at typical
    make test    # pytest, the kit-rule script, then signoff run on each configuration in signoff/

The datasheet is [doc/datasheet.md](doc/datasheet.md).

`make test` is what `.ci/run` calls. Longer runs stay outside CI and record
their output in runs/:

| Target | Runs | Record |
|---|---|---|
| `make blocks` (or `make BLOCK`) | every block bench at tt, ss_cold and ff_hot | runs/BLOCK.txt |
| `make crossings` | each block's shortest bench, stability and linearity at ten crossings | runs/crossings.txt |
| `make avdd_ramp` | the whole circuit on a 100 us AVDD ramp with EN high and the references up first | runs/avdd_ramp.txt |
| `make linearity_shifters` | the linearity sweep with the code bits through the macro's level shifters, beside the CI sweep, one nominal sample a corner | runs/linearity_shifters.txt |
| `make picture` | the layout picture in doc/ | doc/fine_core.png |
| `make curves` | linearity at ff_hot with 20 samples, settle at three corners, top at tt; the datasheet's curves | runs/curves.txt, doc/*.png |
| `make model_records` | the model's block runs at tt with 30 mismatch samples, 1000 model draws, spectra | runs/model.txt, runs/model_draws.csv, doc/model_*.png |
| `make model_fault` | the model bench at tt on a copy of the tree with the coarse-string fault | runs/model_fault.txt |

The project needs `signoff`, the sign-off command of this machine, besides
ngspice, Verilator, KLayout, Magic, Netgen and the IHP SG13G2 kit under
$PDK_ROOT. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
every failure is on the pending list.
