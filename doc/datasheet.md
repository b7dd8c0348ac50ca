# korladder datasheet

korladder is a 10-bit, 1 MS/s setpoint DAC on IHP SG13G2 that sets the trip
level of an on-die droop detector. It is a buffered two-step resistor string.
A 32-unit coarse string between REFBOT and REFTOP gives an adjacent tap pair,
two matched interstage buffers force that pair across a 32-unit fine string,
and an output buffer drives VOUT. The analog core runs on AVDD with sg13_hv
devices and rppd resistors. A small sequencer on DVDD registers the code and
wakes the bias, the buffers and READY in turn. Nothing is trimmed.

VOUT is REFBOT + CODE x (REFTOP - REFBOT) / 1024, so one LSB is 1.0 mV with
the nominal references, and code 1023 gives 1.423 V. The output is monotonic
at every code.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| CODE[9:0] | input | DVDD | Code, straight binary, taken on the rising edge of CLK. CODE[9:5] selects the coarse tap pair and CODE[4:0] the fine tap. |
| EN | input | DVDD | High wakes the DAC. Low powers it down and clears the sequencer at once, with no clock needed. Asynchronous to CLK. |
| CLK | input | DVDD | 20 MHz. The wake-up is counted in its periods. |
| READY | output | DVDD | Rises when VOUT has settled to the code held during wake-up, falls with EN or when the bias is lost. |
| REFTOP | analog input | AVDD | Top reference, 1.424 V. |
| REFBOT | analog input | AVDD | Bottom reference, 0.400 V. |
| VOUT | analog output | AVDD | Buffered output into 2 pF, pulled to VSS when powered down. |
| AVDD | supply | | Analog supply, 3.0 to 3.6 V. |
| DVDD | supply | | Logic supply, 1.2 V. |
| VSS | ground | | Common ground of both domains. |

## Block diagram

```
 CODE[9:0] EN CLK (DVDD)                       bias_ok, dvdd_ok
      |     |   |                      +---------------------------+
   +--v-----v---v--+  code_q, bias_en, buf_en   +-------------+----+
   |   sequencer   |--------------------------->| 13 level shifters | dvdd_monitor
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
                         | fine_out
                   deglitch hold (2 pF) <-- track, trackb
                         | held
                   buffer_output ---> VOUT (2 pF)      bias ---> three buffers
```

The internal signals between the sequencer and the analog macro are:

| Signal | From | To | Function |
|---|---|---|---|
| code_q[9:0] | sequencer | code level shifters | registered code |
| bias_en | sequencer | enable level shifter | releases the bias |
| buf_en | sequencer | enable level shifter | releases the three buffers |
| trackb | sequencer | switch level shifter | high while the deglitch hold is open around a code change |
| bias_ok | bias | sequencer | bias current near its final value, AVDD above the detector threshold and REFTOP present |
| dvdd_ok | dvdd_monitor | sequencer | low while DVDD or AVDD is absent, clears the sequencer |

At each coarse boundary one interstage buffer keeps its tap and the fine code
reverses, so DNL there is only the offset difference of the two buffers over
32. End-point INL carries that offset difference at every odd tap, which is
why the input pairs are sized by area (2000 um2 a side).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| REFBOT | | 0.400 | | V |
| REFTOP | | 1.424 | | V |
| REFTOP, REFBOT source impedance | | 20 | | Ohm |
| VOUT load | | | 2 | pF |
| CLK frequency | | 20 | | MHz |
| Code update rate | | | 1 | MS/s |
| Temperature | -40 | | 125 | C |

Every testbench feeds each reference through 20 Ohm with 10 pF at the pin,
and every digital input through 1 kOhm with 1 ns edges. The coarse string
draws about 0.13 mA from REFTOP in operation (117 to 139 uA in `make
avdd_ramp`, runs/avdd_ramp.txt).

REFTOP and REFBOT must be settled before EN rises, and for the 3.0 us wake-up
REFTOP must have been steady for at least 4.1 us. bias_ok waits until REFTOP
has stopped rising, which after a reference ramp takes up to 4.1 us (`make
avdd_ramp`). The pin rule below makes REFTOP after AVDD the ordinary power-up
order, and the DAC's output is right only once both references are. bias_ok
includes a REFTOP-present check, and each of its rises restarts the wake-up
count, but a reference still moving after READY moves VOUT with it.

REFTOP and REFBOT must stay at or below AVDD + 0.3 V at all times, including
power-up and power-down. A reference above AVDD forward-biases the PMOS
junctions of the trees into AVDD. With the references up and AVDD at 0 V,
REFTOP delivers 4.6 mA at tt, 4.1 mA at ss_cold and 5.9 mA at ff_hot into the
chip (`make avdd_ramp`, runs/avdd_ramp.txt). The reference source must
therefore follow AVDD up, or be held off until AVDD is present.

The figures are judged at three corners:

| Corner | Process | AVDD (V) | DVDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typical |
| ss_cold | ss | 3.0 | 1.08 | -40 | wcs |
| ff_hot | ff | 3.6 | 1.32 | 125 | bcs |

## Electrical characteristics

The table holds every locked row of the specification for korladder and for
the drawn fine core, and the project's own two glitch rows. Each figure is the worst at its corner. Linearity rows
are the worst of 20 fixed-seed mismatch samples at each corner. The margin is
the distance of the worst figure from its limit, in the row's unit, and a
negative margin is marked missed. A dash marks a corner at which the
specification does not state the row, and "not run" marks a row that the
named run did not measure. The SFDR row is a stretch row and gates nothing.
Its figure is the nominal model's, with no mismatch; over 20 mismatch draws
at tt the lowest is 75.0 dB (runs/model.txt).

The source column says what was simulated:

| Source | Benches | Netlist |
|---|---|---|
| extracted fine_core, schematic blocks | linearity, settle, top, powerdown | fine_core from its drawn layout (Magic, capacitance only), the other blocks from schematics |
| schematic | stability, startup | schematics, buffer_interstage on its own |
| extracted | core_settle | the drawn fine core alone, in its real coarse path and load |
| model from block runs, extracted fine_core | model | Verilog-A model with parameters from block runs at the same corner, against transistor runs with fine_core extracted |
| RTL | sequencer | the sequencer RTL in Verilator (self-checking testbench) and Icarus (reset test) |
| routed netlist | flow | the sequencer after the stock OpenROAD flow, timed at its slow and fast corners with a 5 % derate |

<!-- electrical table: written by tools/datasheet.py -->
| Row | Limit | tt | ss_cold | ff_hot | Margin | Source | Run |
|---|---|---|---|---|---|---|---|
| DNL (LSB) | ≤ 0.5 | 0.02817 | 0.02749 | 0.0341 | 0.4659 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| End-point INL (LSB) | ≤ 1.5 | 0.7926 | 0.7811 | 0.7701 | 0.7074 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Smallest step between adjacent codes (LSB) | ≥ 0 | 0.9718 | 0.9725 | 0.9659 | 0.9659 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Full-scale settling to 0.5 LSB, whole circuit, worse edge (ns) | ≤ 1000 | 514 | 683 | 477 | 317 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Wake-up, EN to VOUT within 1 LSB with READY high (us) | ≤ 3 | 2.849 | 2.9 | 2.849 | 0.1005 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| READY after VOUT within 0.5 LSB (ns) | ≥ 0 | 541.1 | 315.9 | 682.7 | 315.9 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Phase margin, even interstage buffer (deg) | ≥ 55 | 91.86 | 95.12 | 84.94 | 29.94 | schematic | signoff run signoff/korladder.toml, commit 0054e67 |
| Phase margin, odd interstage buffer (deg) | ≥ 55 | 91.87 | 95.13 | 84.94 | 29.94 | schematic | signoff run signoff/korladder.toml, commit 0054e67 |
| Phase margin, output buffer (deg) | ≥ 55 | 78.56 | 80.47 | 75.06 | 20.06 | schematic | signoff run signoff/korladder.toml, commit 0054e67 |
| Bias start-up to 2 % of final current (ns) | ≤ 500 | 383.1 | 397.4 | 371.9 | 102.6 | schematic | signoff run signoff/korladder.toml, commit 0054e67 |
| Power-down current from AVDD (nA) | ≤ 200 | - | - | 170.1 | 29.93 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| VOUT when powered down (mV) | ≤ 1 | 0.0001664 | 0.000001858 | 0.003634 | 0.9964 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Active current from AVDD, 1 MS/s updates (uA) | ≤ 600 | 547.6 | - | - | 52.43 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Code error at the end of each update, typical (LSB) | ≤ 1 | 0.02563 | - | - | 0.9744 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Code error at the end of each update (LSB) | ≤ 1 | 0.02563 | 0.04144 | 0.1569 | 0.8431 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Model against transistors, full-scale settling (%) | ≤ 15 | 2.066 | 1.757 | 8.73 | 6.27 | model from block runs, extracted fine_core | signoff run signoff/korladder.toml, commit 0054e67 |
| SFDR, 10 kHz tone at 1 MS/s, nominal model without mismatch (dB), stretch | ≥ 60 | 79.25 | 78.74 | 79.35 | 18.74 | model from block runs, extracted fine_core | signoff run signoff/korladder.toml, commit 0054e67 |
| Sequencer testbench failures | ≤ 0 | 0 | - | - | 0 | RTL | signoff run signoff/korladder.toml, commit 0054e67 |
| Sequencer outputs unknown after reset | ≤ 0 | 0 | - | - | 0 | RTL | signoff run signoff/korladder.toml, commit 0054e67 |
| Sequencer routing violations | ≤ 0 | 0 | - | - | 0 | routed netlist | signoff run signoff/korladder.toml, commit 0054e67 |
| Sequencer setup slack, slow and fast, 5 % derate (ns) | ≥ 0 | 9.505 | - | - | 9.505 | routed netlist | signoff run signoff/korladder.toml, commit 0054e67 |
| Sequencer hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 0.1157 | - | - | 0.1157 | routed netlist | signoff run signoff/korladder.toml, commit 0054e67 |
| Code-change glitch, peak outside the old-to-new interval, own row (LSB) | ≤ 4 | 0.1901 | 0.1452 | 1.372 | 2.628 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Code-change glitch, area outside the old-to-new interval, own row (nV*s) | ≤ 0.3 | 0.04916 | 0.01918 | 0.0858 | 0.2142 | extracted fine_core, schematic blocks | signoff run signoff/korladder.toml, commit 0054e67 |
| Full-scale settling to 0.5 LSB, fine core alone, worse edge (ns) | ≤ 1000 | 451 | 636 | 450 | 364 | extracted | signoff run signoff/fine_core.toml, commit 0054e67 |
<!-- end of electrical table -->

## Curves

The curves are made by `make curves`, which records its runs in
runs/curves.txt, except the two model curves, which come from
`make model_records` and its record runs/model.txt.

![INL and DNL against code](inl_dnl.png)

INL and DNL against code at ff_hot over 20 mismatch samples, from `signoff
sim` of the linearity bench with fine_core extracted.

![Full-scale settling](settle.png)

A full-scale step, code 0 to 1023 and back, from `signoff sim` of the settle
bench at tt, ss_cold and ff_hot with fine_core extracted.

![Wake-up](wake.png)

Wake-up with READY and a code change during it, from `signoff sim` of the
top bench at tt.

![Timing](timing.png)

The timing of EN, CLK, CODE and READY through a wake-up, idealised and drawn
by `make curves` from the sequencer's cycle counts rather than from a
simulation.

![Model spectrum](model_spectrum.png)

The model's spectrum of a 10 kHz tone at 1 MS/s with its nominal parameters
at tt, from `make model_records` (runs/model.txt).

![Model INL](model_inl.png)

The distribution of the model's worst INL and DNL over 1000 mismatch samples
at tt, from `make model_records` (runs/model.txt, runs/model_draws.csv).

![fine_core](fine_core.png)

The drawn fine core, 539.9 x 261.6 um, from `make picture`.

## Behavioural model

model/korladder.va is a Verilog-A model of the awake DAC for system
simulation, compiled with OpenVAF (`make model`) and loaded in ngspice with
`pre_osdi`. Its ports are the ten code bits d0 to d9 (DVDD levels), track and VOUT. track high lets the output buffer's input follow the fine tree; track low holds it, as the deglitch hold does while trackb is high, so a system simulation drives track with the complement of the sequencer's trackb, or ties it high.
Its parameters are the 33 coarse taps, each buffer's offset at 0.400 and
1.424 V, and each buffer's slew rate and time constant for both edges. The
model bench writes them for its corner into model.card in its run folder, and
[the model note](notes/model.md) lists them at tt, ss_cold and ff_hot. The
model has no enable and no supply, so it does not show wake-up or power-down.

Against the transistors at the same corner, the model's full-scale settling
time is within 2.1 % at tt, 1.8 % at ss_cold and 8.7 % at ff_hot on the worse
edge, and its settling after four small steps on which nothing was fitted
(511 to 512 and 31 to 32, both ways, with the hold) within 6.8, 4.1 and 6.2 %
(model bench in the CI run of 7ecb573, fine_core extracted). Over 1000 mismatch draws at tt the model's worst INL has a median
of 0.29 LSB and a largest value of 1.27 LSB, its worst DNL is at most
0.037 LSB, and all 1000 draws meet the INL and DNL limits. The nominal model
gives 79.1 dB SFDR and 60.5 dB SINAD at 10.01 kHz, and 80.2 dB SFDR at
499.8 kHz. Over 20 mismatch draws the 10 kHz SFDR is at least 75.0 dB
(`make model_records`, runs/model.txt). These spectra sample VOUT at the end
of each update period, so they show the static transfer only.

## Behaviour

Figures in this section are from the clean-clone CI run of commit 0054e67
(one `signoff run` of each configuration) unless another run is named.

### Code updates

The sequencer takes CODE on every rising edge of CLK and passes it through
the level shifters to the trees. The sequencer is timed with CODE arriving
1 to 10 ns after a rising CLK edge, and the routed sequencer meets its
constraints with 9.50 ns of setup and 0.116 ns of hold slack on its worst
paths. VOUT then settles within 1 us. The worse full-scale edge settles to
0.5 LSB in 683 ns (ss_cold), and the code error at the end of each 1 us
update period is at most 0.16 LSB (ff_hot).

Each code change passes a deglitch hold in front of the output buffer. Once
READY is high the sequencer opens the hold (trackb high) on the CLK edge that
samples the new code, loads the code register on the next edge and closes the
hold four edges later. The kicks of the level shifters and trees therefore
land on the held node, and VOUT moves from the old level to the new one
without leaving the interval between them by more than the figures below
(glitch bench: 511 to 512, 31 to 32 and 0 to 1023, each both ways).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Peak outside the old-to-new interval (LSB) | 4 | 0.19 | 0.15 | 1.37 |
| Area outside the interval (nV*s) | 0.3 | 0.049 | 0.019 | 0.086 |

The hold costs settling time, because VOUT starts to move only when the hold
closes, 250 ns after the sampling edge. These two limits are the project's
own rows, not the specification's.

### Wake-up

| Step | Event | Clock edge or time |
|---|---|---|
| 1 | EN rises | 0 |
| 2 | bias_en rises, bias released | second CLK edge after EN |
| 3 | bias_ok rises | after the bias core settles (within 2 % of its current 372 to 398 ns after EN) and the supply detector has decided (bias_ok 559 to 621 ns after EN) |
| 4 | bias_ok synchronised | second CLK edge after bias_ok |
| 5 | buf_en rises, buffers released, code register holds | 8 periods (400 ns) after step 4 |
| 6 | READY rises, code register released | 36 periods (1.8 us) after buf_en |

The wake-up from EN to VOUT within 1 LSB with READY high takes 2.85 us at tt,
2.90 us at ss_cold and 2.85 us at ff_hot, against 3.0 us. These figures hold
with the references steady for at least 4.1 us before EN rises. In the top
bench READY rises 316 ns (ss_cold) or more after VOUT has settled to 0.5 LSB.
The least margin in the project's runs is 196 ns (ss_cold, EN high on the
100 us AVDD ramp), and the margin is smaller with the drawn core's wire
resistance, which these runs leave out. CLK must run during the wake-up,
since the sequencer counts its edges.

If bias_ok falls while the DAC is awake, buf_en and READY fall on the third
CLK edge after it. The bias stays enabled, and the sequence restarts at
step 4 when bias_ok returns.

### Code change during wake-up

The code register follows CODE until the edge that raises buf_en. It then
holds the code taken on that edge until READY has risen, and takes CODE again
on the first edge after READY. A user who changes CODE during the hold sees
READY rise with VOUT at the held code, and then VOUT move to the new code
within one update period, as for any code change. READY stays high during
that step. VOUT reaches a code written during the wake-up one update period
after the first CLK edge that follows READY.

The top bench checks this in its second wake at every corner. CODE moves from
0 to 1023 between 676 and 726 ns before READY, 1074 to 1124 ns after buf_en,
and VOUT must be within 0.5 LSB of code 0 before READY rises.

### Power-down

EN low clears every register of the sequencer asynchronously. bias_en,
buf_en, READY and the registered code fall within gate delays, the level
shifters turn the bias and the three buffers off, and the output buffer pulls
VOUT to ground. The power-down current from AVDD is 170 nA at ff_hot against
200 nA, and VOUT stays within 0.0036 mV of ground. CLK may stop while EN is
low. The next rise of EN starts a full wake-up.

### DVDD absent

While DVDD is absent the DVDD monitor, which runs on AVDD, holds every one of
the 13 level-shifter latches in its off state, so neither the bias nor a
buffer can wake, no code line rests mid-rail and the deglitch hold's switch
stays closed. dvdd_ok is low and keeps the
sequencer cleared. VOUT stays low with DVDD absent and while DVDD ramps up
over 100 us with EN low. Both cases are in the power-down bench, within the
0.0036 mV above.

When DVDD collapses with AVDD up, the monitor raises hold again within 0.47 to
0.78 us of the start of a 1 us fall (`make dvdd_monitor`, runs/dvdd_monitor.txt,
schematic).

### AVDD ramps and sags

bias_ok, and with it READY, waits until AVDD is above the supply detector's
rising threshold (2.706 to 2.710 V over the three corners and ten crossings,
`make bias` and `make crossings`), REFTOP is present and no longer rising,
and the bias current is near its final value. A low-supply guard holds
bias_ok low below AVDD 1.3 to 1.7 V, where the detector's comparators have no
headroom. The figures below are from `make avdd_ramp` (runs/avdd_ramp.txt,
whole circuit with its sequencer, fine_core extracted) at tt, ss_cold and
ff_hot.

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| EN high, AVDD 0 to supply in 100 us: AVDD at READY (V) | 2.824 | 2.816 | 2.832 |
| Same: READY after VOUT within 0.5 LSB (ns) | 389 | 196 | 497 |
| AVDD sag to 2.2 V at 0.11 V/us: AVDD where READY falls (V) | 2.544 | 2.558 | 2.539 |
| Same: largest VOUT error while READY is high (mV) | 1.05 | 1.02 | 1.16 |
| Same: READY after VOUT on the return (ns) | 381 | 202 | 460 |
| REFTOP rising over 20 us after AVDD: READY after VOUT (ns) | 531 | 296 | 681 |
| Lowest AVDD holding code 1023 within 0.5 LSB (V) | 2.220 | 2.249 | 2.233 |

bias_ok falls at 2.63 V, 0.37 V or more above the lowest AVDD at which the
DAC still holds code 1023, and READY and buf_en fall with it; the wake-up
restarts when AVDD returns. While AVDD moves, VOUT moves with it: at
0.11 V/us the error reached 1.16 mV (1.1 LSB) with READY still high. The
error scales with the slope, so READY vouches for 0.5 LSB only while AVDD
moves slower than about 0.05 V/us, a bound scaled from the sag run rather
than one of its own.

## What the figures do not cover

- Noise. ngspice has no periodic noise analysis and its devices are silent in
  transient, so the noise of this clocked circuit could only be estimated
  from .noise. The project has no .noise figure, so no noise figure is given.
- Body-effect mismatch. The interstage input pairs have their wells tied to
  AVDD, and the kit's mismatch models give such a pair no body-effect term.
  The linearity rows include no mismatch of the body effect.
- Layout of the other blocks. Only fine_core is drawn and extracted. The
  strings, trees, output buffer, bias, level shifters and monitor are
  simulated from schematics with the kit's junction areas and estimated wire
  loads.
- INL spread. The worst INL of 20 mismatch samples is a draw from a wide
  distribution set by the interstage buffers' offsets (0.20 to 0.21 mV
  sigma each). The 1000 model draws at tt give a median of 0.29 LSB, a p99
  of 0.90 LSB and a worst draw of 1.27 LSB (`make model_records`,
  runs/model.txt), all within the 1.5 LSB limit.
- Gain error. The 20 Ohm reference sources cost about 2.6 mV at each end of
  the range (commit 14cb17a). The end-point rows do not see it, and no row
  limits it.
- Rows stated at one corner. The power-down current is judged at ff_hot
  alone and the active current (548 uA against 600 uA) at tt alone.

## Open items

These stand on the project's pending list and a user must design around them.

- DVDD monitor trip. The monitor releases hold at DVDD 0.703 V at tt,
  0.789 V at ss_cold and 0.574 V at ff_hot (`make dvdd_monitor`,
  runs/dvdd_monitor.txt, schematic), and at 0.545 V at ff, 3.0 V, 125 C
  (`make crossings`, runs/crossings.txt), against an aim of 0.6 V. At fast,
  hot corners the sequencer can thus leave reset below the DVDD range in
  which the logic is timed. Hold EN low until DVDD is within its operating
  range.
