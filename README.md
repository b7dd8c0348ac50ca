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

Each block has its benches in benches/ (named after the cell), its sizing plan
in sizing/, and one as-built note in doc/notes/ that links its problem notes.
`make BLOCK` prints the sizing and runs the block's benches at the three
corners (runs/blocks.toml), recording them in runs/BLOCK.txt.

## Layout

fine_core is drawn by layout/fine_core.py (gdstk, with the kit's PCells made
one at a time through KLayout's Python module) into build/gds/fine_core.gds.
The two interstage buffers are mirrored about the fine string; each input pair
is one common-centroid row with dummies (D ABBA x4 D), and each mirror load
another (D ABBA D). The core is 539.9 x 261.6 um. signoff/fine_core.toml
checks it with the kit's DRC deck (0 errors), LVS (108 devices and 41 ports
match) and Magic's capacitance extraction (4.28 pF of wiring), and judges the
locked settle row on the extracted core alone (benches/core_settle.sp).
tools/kit_rules.py measures LU.b and the wide-metal spacing rules on every
drawn GDS in CI (`make rules`); the farthest N+ from a substrate tie is
12.75 um. signoff/korladder.toml simulates the extracted core wherever a
bench instantiates fine_core.

![fine_core](doc/fine_core.png)

## Results

Every figure is from one `signoff run signoff/korladder.toml` on the
schematic (junction areas from the kit, estimated wire loads) at the commit
that added this table; linearity rows are the worst of 20 fixed-seed mismatch
samples at each corner. Only the model row is open, so the run ends SIGNOFF
OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DNL (LSB) | 0.5 | 0.046 | 0.047 | 0.045 | met |
| End-point INL (LSB) | 1.5 | 1.10 | 1.09 | 1.15 | met |
| Smallest step (LSB) | > 0 | 0.958 | 0.957 | 0.958 | met |
| Full-scale settling, worse edge (ns) | 1000 | 445 | 631 | 409 | met |
| Wake-up (us) | 3.0 | 2.60 | 2.75 | 2.50 | met |
| READY margin (ns) | > 0 | 552 | 294 | 705 | met |
| Phase margin, even / odd / output (deg) | 55 | 99 / 99 / 78 | 103 / 103 / 80 | 87 / 87 / 74 | met |
| Bias start-up (ns) | 500 | 323 | 344 | 308 | met |
| Power-down current (nA) | 200 | | | 161 | met |
| Power-down output (mV) | 1 | 0.0004 | 0.0000 | 0.0037 | met |
| Active current (uA) | 600 | 547 | | | met |
| Code error, whole circuit (LSB) | 1.0 | 0.046 | 0.017 | 0.24 | met |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | | | met |
| Sequencer flow: routing violations, setup and hold slack (ns) | 0, > 0, > 0 | 0, 9.50, 0.098 | | | met |
| Model against transistors, settling (%) | 15 | | | | pending, no model yet |

The flow figures are the worse of its slow and fast corners with a 5 % derate.
The model and the drawn fine core are not built yet; see signoff/pending,
which CI prints. The 20 Ohm reference sources cost about
2.6 mV at each end, a gain error that the end-point rows do not see.

One linearity sweep (1024 codes, one sample) takes 18 s at tt
(`signoff sim signoff/korladder.toml linearity --corner tt --samples 0`). The
whole `signoff run` took 24.5 minutes on 8 cores (89 minutes of CPU), and
`.ci/run` on a clean clone with an empty HOME took 29.1 minutes, most of it
the top bench at ss_cold.

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

    make sim     # the whole circuit with its sequencer at typical
    make test    # pytest, the kit-rule script, then signoff run on each configuration in signoff/

`make test` is what `.ci/run` calls. Longer runs stay outside CI and record
their output in runs/:

| Target | Runs | Record |
|---|---|---|
| `make blocks` (or `make BLOCK`) | every block bench at tt, ss_cold and ff_hot | runs/BLOCK.txt |
| `make crossings` | each block's shortest bench, stability and linearity at ten crossings | runs/crossings.txt |
| `make avdd_ramp` | the whole circuit on a 100 us AVDD ramp with EN high and the references up first | runs/avdd_ramp.txt |
| `make picture` | the layout picture in doc/ | doc/fine_core.png |

The project needs `signoff`, the sign-off command of this machine, besides
ngspice, Verilator, KLayout, Magic, Netgen and the IHP SG13G2 kit under
$PDK_ROOT. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
every failure is on the pending list.
