# Supply sag, late REFTOP and the hold-out supply

`make avdd_ramp` runs four decks of the whole circuit (fine_core extracted, the sequencer in d_cosim) at tt, ss_cold and ff_hot and records them in runs/avdd_ramp.txt. The margin is READY's rise minus the moment VOUT last entered its 0.5 LSB band, so positive means READY came later.

| Deck | Case |
|---|---|
| avdd_holdout | the DAC with its enables tied on (no sequencer), AVDD from the corner supply down to 2.0 V in 320 us, code 1023 |
| ramp | AVDD from 0 to the corner supply in 100 us with EN high, references up first |
| ramp_sag | AVDD from the corner supply to 2.2 V in 10 us, 5 us there, back in 30 us, after READY |
| ramp_reftop | AVDD up in 1 us with EN high, REFTOP from 0 to 1.424 V in 20 us from 2 us |

## Hold-out supply

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Lowest AVDD holding code 1023 within 0.5 LSB (V) | 2.220 | 2.249 | 2.233 |
| bias_ok falls, same run (V) | 2.621 | 2.621 | 2.622 |
| Margin (mV) | 401 | 372 | 389 |

The bias_ok figure here sits 10 mV below the block bench's falling threshold because REFTOP at the pin drops 2.6 mV across its 20 Ohm source with the string's current.

## Ramp, sag and late REFTOP

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 us ramp, AVDD at READY (V) | 2.824 | 2.816 | 2.832 |
| 100 us ramp, READY margin (ns) | 389 | 196 | 497 |
| Sag, AVDD where READY falls (V) | 2.544 | 2.558 | 2.539 |
| Sag, largest VOUT error while READY is high (mV) | 1.05 | 1.02 | 1.16 |
| Sag, AVDD where READY rises again (V) | 2.835 | 2.805 | 2.864 |
| Sag, READY margin (ns) | 381 | 202 | 460 |
| Late REFTOP, bias_ok after the ramp ends (ns) | 3115 | 4071 | 2192 |
| Late REFTOP, READY margin (ns) | 531 | 296 | 681 |

READY rises once in every case. The sag and late-REFTOP margins are about those of an ordinary wake, because bias_ok drops buf_en with READY and the buffers wake again from off.

## Problems met

- **READY at 0.85 V on the ramp at ff_hot.** The first reading of the cause came from the netlist alone (REFTOP pulling c2 up through the tail node). The bias_ramp deck (benches/bias_ramp.sp: the bias block alone, REFTOP at 1.424 V from the start, AVDD from 0 in 100 us, EN following AVDD) saved the detector's nodes and showed otherwise. Just after the core starts, at AVDD 0.65 to 1.0 V, XMC5 (2.5 / 10 um, gate c2 near 0 V) cannot pull al above XMC6's sink, so al reads a good supply; c2 and ct stay low. The REFTOP check's output rl and the current check read good in the same window, and the kick has been released, so bias_ok rose at AVDD 0.82 V at tt, 0.93 V at ss_cold and 0.70 V at ff_hot, at every corner. The whole circuit passed at tt and ss_cold only because the window closed before the sequencer's wake count ended.
- **VOUT moves by 1 LSB while AVDD slews.** At 0.11 V/us the output moves by about 1 mV with READY still high, far above the hold-out supply. This is the DAC's rejection of a supply slope, not the detector. The first cut of the sag deck returned AVDD at the same 0.11 V/us, and READY then came 287 ns before VOUT had settled at tt, because VOUT stays out of its band until the supply stops moving. The return now takes 30 us, near the 100 us ramp's slope. The datasheet should bound the AVDD slope under which READY vouches for 0.5 LSB.
- **READY falls late on a fast sag.** At 0.11 V/us READY falls at 2.53 to 2.56 V, 70 to 100 mV below the static falling threshold, which is the comparator's lag plus the two synchroniser periods. This is still 0.28 V above the hold-out supply.
- **A late REFTOP holds bias_ok off 2 to 4 us after it stops.** The slew check's diode runs at 21 nA, so its 1 pF releases with a time constant near 2 us. READY still follows VOUT.
- **Hold-out deck held its output.** Once the deglitch hold was placed, the hold-out deck still tied the macro's switch pin high as the old track pin, which opens the switch: VOUT kept the level of code 0 and the deck reported a hold-out supply of 2.75 to 3.08 V. The deck now ties trackb low through 1 kOhm, as the sequencer leaves it between code changes.
- **Timestep too small in the hold-out deck.** With code 1023 on the shifters from the start, the run stopped at ss_cold at 0.83 us, during the supply ramp, on node reftop, with a 200 ns and with a 25 ns largest step. The code now stays 0 until 2 us, as the sequencer's register does in reset.

## Attempt on the low-AVDD window
We tried an output that senses the current of the k*AVDD side: XMC5 (1.25 / 10 um, gate c1) mirrored half of XMC1's current into a node gd against XMC6's 0.25 uA, an inverter (1 / 2 and 0.5 / 2 um) made al from gd, and XMD6 preset gd low in power-down. The runs on that netlist were made with `signoff sim` and are not in the records:

- 100 us ramp at ff_hot (`signoff sim runs/blocks.toml ramp --corner ff_hot`): READY at 2.823 V, margin +506 ns.
- bias_detector at the corners and crossings: 2.7155 to 2.7277 V rising, 2.6453 to 2.6559 V falling.
- bias_startup (`make bias`): at ff_hot bias_ok still rose at 1.79 V on the 10 us ramp, and buf_en followed at 1.95 V. At tt it rose at 2.815 V, and EN to bias_ok stayed near 570 ns.
- bias_detector at tt with 10 mismatch samples (`signoff sim runs/blocks.toml bias_detector --corner tt --samples 10`): in 4 of the 10 samples al never rose again before AVDD reached 2.3 V, so the falling threshold was not found. The mirror XMC5 against the small sink XMC6 adds an offset that the c2 output did not have.

We did not keep it: the comparator keeps its c2 output, and the fix below leaves it and its offset untouched.

## Fix: a low-supply guard
A sixth NOR input, lowb, holds bias_ok low until AVDD is well above the window. XMK1 (hv PMOS 0.5 / 20 um, gate at vss) pulls hg up against XMK2, a 0.25 uA copy of XMC6 from ng. XMK1 is a weaker copy of the race that XMC5 loses at low AVDD: it needs about 1 V of overdrive to carry 0.25 uA, so hg rises, and the inverter XMK3/XMK4 drops lowb, only once AVDD is about 1.3 to 1.7 V, far below the falling threshold (2.63 V) and far above the window. In power-down ng is at vss, XMK2 is off and the guard draws nothing; active it adds 0.25 uA.

The guard's node hg cost the operating point of the two DC block benches that bias their buffer from this block (buffer_interstage_dc and buffer_output_dc) at ff, 3.6 V, -40 C: gmin and source stepping and the transient operating point all failed. The linearity sweep lost its operating point the same way in one of the 20 mismatch samples at tt (sample 15) in the CI run of commit 4e4da18. Every bench that starts from a DC operating point with the bias block in it (buffer_interstage_dc, buffer_output_dc, linearity, core_sense and stability) now starts hg at AVDD and lowb at 0, where the running block holds them (`.nodeset`). The DC benches then give the figures they gave before the guard (A0 at 0.400 V 89.1 and 87.5 dB at ff, 3.6 V, -40 C), and sample 15 converges and sweeps all 1024 codes in 33 s. A user's own DC analysis of the block may need the same start.

## Result
`make bias` (runs/bias.txt) and the bias benches of `make crossings` (runs/crossings.txt), schematic:

| Figure | Corners and crossings |
|---|---|
| bias_ramp, AVDD at which bias_ok first rises (V) | 2.748 to 2.760 (before the guard 0.69 to 0.93) |
| bias_ramp, AVDD at which the guard releases (V) | 1.33 to 1.68 |
| bias_detector, rising / falling threshold (V) | 2.706 to 2.710 / 2.631 to 2.636, as before |
| bias_startup, EN to bias_ok (ns) | 564, 624 and 574 at tt, ss_cold and ff_hot (563, 623, 572 before) |

On the whole circuit (runs/avdd_ramp.txt, fine_core extracted; the twelve runs of `make avdd_ramp` were made with tools/record_runs.py at six at a time, and the three avdd_holdout entries were replaced by a second run once the deck's trackb was repaired) READY now rises at AVDD 2.824, 2.816 and 2.832 V on the 100 us ramp, 389, 196 and 497 ns after VOUT settled at tt, ss_cold and ff_hot; the sag and late-REFTOP cases are in the table above.

As built: [bias](bias.md).
