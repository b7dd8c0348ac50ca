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
| Lowest AVDD holding code 1023 within 0.5 LSB (V) | 2.299 | 2.306 | 2.353 |
| bias_ok falls, same run (V) | 2.621 | 2.621 | 2.622 |
| Margin (mV) | 321 | 315 | 270 |

The bias_ok figure here sits 10 mV below the block bench's falling threshold because REFTOP at the pin drops 2.6 mV across its 20 Ohm source with the string's current.

## Ramp, sag and late REFTOP

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 us ramp, AVDD at READY (V) | 2.824 | 2.816 | 0.852 |
| 100 us ramp, READY margin (ns) | 413 | 226 | -54491 |
| Sag, AVDD where READY falls (V) | 2.544 | 2.558 | 2.532 |
| Sag, largest VOUT error while READY is high (mV) | 0.96 | 0.95 | 1.01 |
| Sag, AVDD where READY rises again (V) | 2.835 | 2.805 | 2.864 |
| Sag, READY margin (ns) | 405 | 232 | 470 |
| Late REFTOP, bias_ok after the ramp ends (ns) | 3113 | 4070 | 2191 |
| Late REFTOP, READY margin (ns) | 549 | 313 | 698 |

READY rises once in every case. The sag and late-REFTOP margins are about those of an ordinary wake, because bias_ok drops buf_en with READY and the buffers wake again from off.

## Problems met

- **READY at 0.85 V on the ramp at ff_hot.** With REFTOP applied before AVDD, REFTOP pulls the comparator's tail node ct up to REFTOP - VGS, and at low AVDD also the output side c2, towards AVDD. XMC5, whose gate is c2, then has no gate drive, XMC6 pulls al low, and the comparator reads a good supply. Below about 1.9 V the current check also passes, because its leg carries no current yet, and REFTOP is present, so nothing held bias_ok low once the kick was released. On the 10 us ramp of the start-up bench AVDD passes that window too quickly for the sequencer's 44 cycles, so that bench did not show it.
- **VOUT moves by 1 LSB while AVDD slews.** At 0.11 V/us the output moves by about 1 mV with READY still high, far above the hold-out supply. This is the DAC's rejection of a supply slope, not the detector. The first cut of the sag deck returned AVDD at the same 0.11 V/us, and READY then came 287 ns before VOUT had settled at tt, because VOUT stays out of its band until the supply stops moving. The return now takes 30 us, near the 100 us ramp's slope. The datasheet should bound the AVDD slope under which READY vouches for 0.5 LSB.
- **READY falls late on a fast sag.** At 0.11 V/us READY falls at 2.53 to 2.56 V, 70 to 100 mV below the static falling threshold, which is the comparator's lag plus the two synchroniser periods. This is still 0.18 V above the hold-out supply.
- **A late REFTOP holds bias_ok off 2 to 4 us after it stops.** The slew check's diode runs at 21 nA, so its 1 pF releases with a time constant near 2 us. READY still follows VOUT.
- **Timestep too small in the hold-out deck.** With code 1023 on the shifters from the start, the run stopped at ss_cold at 0.83 us, during the supply ramp, on node reftop, with a 200 ns and with a 25 ns largest step. The code now stays 0 until 2 us, as the sequencer's register does in reset.

## Attempt on the low-AVDD window
The cause above was read from the netlist. No run of the failing case saved the detector's nodes.

We tried an output that senses the current of the k*AVDD side: XMC5 (1.25 / 10 um, gate c1) mirrored half of XMC1's current into a node gd against XMC6's 0.25 uA, an inverter (1 / 2 and 0.5 / 2 um) made al from gd, and XMD6 preset gd low in power-down. The runs on that netlist were made with `signoff sim` and are not in the records:

- 100 us ramp at ff_hot (`signoff sim runs/blocks.toml ramp --corner ff_hot`): READY at 2.823 V, margin +506 ns.
- bias_detector at the corners and crossings: 2.7155 to 2.7277 V rising, 2.6453 to 2.6559 V falling.
- bias_startup (`make bias`): at ff_hot bias_ok still rose at 1.79 V on the 10 us ramp, and buf_en followed at 1.95 V. At tt it rose at 2.815 V, and EN to bias_ok stayed near 570 ns.
- bias_detector at tt with 10 mismatch samples (`signoff sim runs/blocks.toml bias_detector --corner tt --samples 10`): in 4 of the 10 samples al never rose again before AVDD reached 2.3 V, so the falling threshold was not found. The mirror XMC5 against the small sink XMC6 adds an offset that the c2 output did not have.

We did not keep it, and the committed detector is the one with the c2 output. The window needs a guard that holds al high until the pair has headroom, and that guard must keep the offset of the present output stage. One way is diode loads on both sides, with the two side currents compared through mirrors sized for matching. This is open, and `make avdd_ramp` must be run again once it is fixed.

As built: [bias](bias.md).
