# bias_ok detector: threshold spread against the slow AVDD ramp

## Problem
On the 100 us AVDD ramp with EN high and CODE at 1023 (`make avdd_ramp`, fine_core extracted), READY must not rise before VOUT has settled. The whole circuit holds code 1023 within 0.5 LSB of its 3.6 V value from AVDD 2.33 V (tt) and 2.37 V (ff_hot) in a static sweep of AVDD, and on the ramp VOUT settled at 2.48 V (tt) and 2.50 V (ff_hot). READY follows bias_ok by 44 cycles, which is only 0.08 V of a 100 us ramp, so the detector itself must trip above about 2.45 V at every corner. It must also trip below 3.0 V, with margin, at ss, bcs rppd and -40 C.

The detector's static threshold (`bias_detector`, a DC sweep of AVDD, schematic) spreads far wider than that window allows:

| Detector | ff, wcs rppd, 125 C | ff_hot | tt | ss_cold | ss, bcs rppd, -40 C |
|---|---|---|---|---|---|
| first cut, trip copy 2 uA (slow ramp) | | 2.40 | 2.65 | 2.86 | |
| trip copy 1.25 uA | 1.95 | 2.04 | 2.37 | 2.63 | 2.69 |
| as built, trip copy 1.56 uA | 2.09 | 2.19 | 2.49 | 2.72 | 2.79 |

The first-cut row is the slow ramp of the threshold note, from a scratch testbench; the first cut was not swept in this bench.

## Attempts
Attempt 1 was seen in the startup bench. The others were swept at nine corners (the locked three and six crossings) with `bias_detector`:

| Attempt | Lowest | Highest | Spread |
|---|---|---|---|
| 1. Rd cut to 182 kOhm | | | bias_ok fell again at full AVDD: I_d passed the 6 uA good copy |
| 2. leg diodes XMR2 and XMR6 at 6/5 um (strong inversion) | 2.47 | 3.07 | 0.60 V |
| 3. all three leg diodes at 6/5 um | 2.77 | 3.30 | 0.53 V |
| 4. as 3, Rd cut to 46 kOhm | 2.31 | 2.96 | 0.65 V |
| 5. as 3, trip copy 0.42 uA | 2.15 | 2.85 | 0.70 V |
| 6. as 3, trip copy 0.62 uA | 2.32 | 2.97 | 0.65 V |

Attempt 3 has almost no temperature coefficient (2.93 V at ff both cold and hot), but the process spread of three MOS drops (0.25 V) and the core current's dependence on the rppd corner (0.15 V) remain. No attempt fits the 0.4 V window, so the detector keeps the first cut's topology with the trip copy at 1.56 uA. That meets the 3.0 V side with margin (2.79 V static, about 2.88 V on the 10 us ramp of the startup bench at ss, bcs rppd, -40 C) and the slow ramp at tt and ss_cold, and leaves the fast, hot corners short.

## Divider and comparator
The detector was then replaced by the one the status above pointed to: 19/36 of AVDD from a switched rppd divider compared with REFTOP by an NMOS pair biased from the core, with a REFTOP-present check and the current-good and kick inputs kept ([the detector note](bias-detector.md)). Its threshold rests on a resistor ratio and REFTOP, and on no MOS drop. The same bench, on the thirteen corners (`make bias` and the bias_detector lines of runs/crossings.txt), gives:

| Detector | Lowest | Highest | Spread |
|---|---|---|---|
| 7. divider 19/36 against REFTOP, rising | 2.7060 (sf_cold) | 2.7096 (fs_hot) | 3.6 mV |
| 7. the same, falling | 2.6309 (sf_cold) | 2.6363 (fs_hot) | 5.4 mV |

The nominal runs hold no mismatch, which the plan puts at about 6 mV at 3 sigma referred to AVDD.

## Status
The rising threshold sits 0.29 V below 3.0 V at every corner and crossing. The falling one sits 0.37 V or more above the lowest AVDD at which the whole circuit still holds code 1023 at the locked corners, which is 2.22 to 2.25 V (runs/avdd_ramp.txt, [the sag and ramp note](bias-detector-sag.md)). The spread is closed. The slow ramp at ff_hot then failed because bias_ok rose at AVDD 0.70 V, below the range in which the comparator works; the low-supply guard closed that case, and READY now rises at 2.82 to 2.83 V on the ramp at the three corners ([the sag and ramp note](bias-detector-sag.md)).

As built: [bias](bias.md).
