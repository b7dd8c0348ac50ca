# Verilog-A model as built

model/korladder.va is compiled by OpenVAF (`make model`) into build/model/korladder.osdi. It reads the ten code bits as voltages against half of DVDD and follows the circuit block by block:

- the 33 coarse taps, as parameters tap0 to tap32 in volts
- the even and odd trees, which pick taps 2((c+1)/2) and 2(c/2)+1 for coarse code c
- each interstage buffer's offset, linear between 0.400 and 1.424 V, so its gain error is kept
- the fine string as an ideal interpolation from n0 to n32, counting up at even coarse codes and down at odd ones
- the output buffer's offset, linear in the same way
- the output switch of the deglitch hold: the output buffer's input follows the fine level with hold_tau while the track input is high and keeps its level while it is low
- settling in three state nodes (n0, n32 and VOUT), each following dv/dt = SR tanh(error / (SR tau)) with its own slew rate and time constant for each edge

Only continuous-time forms are used (ddt and tanh). The model has no enable, so it stands for the DAC once READY is high. Its track input is tied to DVDD in the transfer and tone decks. The step decks drive it with the sequencer's strobe only when spice/dac_core.spice instantiates the deglitch cell (korladder.model.hold_placed), and hold_tau is then 8 ns, an estimate of about 4 kOhm of fine tree into the 2 pF hold capacitor; otherwise it is 0.1 ns and the switch is transparent.

## Parameters

`python3 -m korladder.model`, the model bench, simulates three blocks at its corner through signoff's header and netlist:

| Deck | Block | Gives |
|---|---|---|
| benches/model_coarse.sp | coarse string with its 20 Ohm reference sources | the 33 taps |
| benches/model_interstage.sp | fine_core (extracted), driven from the coarse string through both trees, loaded by the fine tree and the output buffer into 2 pF | each buffer's offset at both ends, its full step both ways, and a 16 mV step both ways made by moving both references |
| benches/model_output.sp | output buffer into 2 pF and 60 fF, from about 4 kOhm and 1 pF | the same for the output buffer |

tau is the 16 mV step's settling time to 0.5 mV over ln(16 / 0.5). The slew rate of each edge is the one with which the model's equation settles the block's own full step in the time the block took. The 20 to 80 % rates are printed beside them. Neither comes from the whole circuit's step, which the model is compared with ([the settling note](model-settling.md) says why the 20 to 80 % rates are not used).

The bench then runs the model's full-scale step, benches/settle.sp on the transistors at the same corner, a 10.01 kHz tone (41 cycles in 4096 update periods at 1 MS/s, sampled at the end of each period) and a DC sweep of every code. It prints model.settle_error_pct, the worse edge's difference in settling time over the transistors' own.

It also compares four small steps on which nothing was fitted, 511 to 512 and back (mid-scale) and 31 to 32 and back (a coarse boundary), at 1 MS/s with the sequencer's track strobe: benches/model_steps.sp on the model and benches/model_steps_transistors.sp on the whole circuit at the same corner. Each is timed from the edge that samples its code to 0.5 LSB, as the settle bench is. It prints each step's time on both and small_step_error_pct, the worst difference over the transistors' time. No row judges it.

## Results

`signoff sim signoff/korladder.toml model --corner C` for each corner, on commit da56044 (fine_core extracted, the other blocks schematics):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model settling, rise / fall (ns) | 427 / 416 | 616 / 561 | 273 / 425 |
| Transistors, rise / fall (ns) | 437 / 404 | 621 / 557 | 283 / 431 |
| model.settle_error_pct (limit 15) | 2.97 | 0.81 | 3.53 |
| Interstage slew, 20 to 80 %, rise / fall (V/us) | 10.9 / 4.13 | 9.73 / 2.81 | 8.95 / 6.48 |
| Interstage slew in the model, rise / fall (V/us) | 4.52 / 4.75 | 2.61 / 3.08 | 11.0 / 3.72 |
| Interstage tau (ns) | 33.9 | 40.5 | 27.5 |
| Output buffer tau (ns) | 20.6 | 24.6 | 16.3 |
| Offsets, even / odd / output (mV) | -0.18 / -0.18 / -0.73 | -0.12 / -0.12 / -0.49 | -0.35 / -0.35 / -1.42 |
| model.sfdr_db, nominal (stretch 60) | 79.1 | 79.9 | 78.9 |

The SFDR is that of the nominal model, with no mismatch, and is set by the 10-bit code itself. Under mismatch it falls (`make model_records`, runs/model.txt).

## Small steps

The four small steps, timed from the edge that samples the code to 0.5 LSB, on the model and on the whole circuit with the deglitch hold placed and driven by the sequencer's strobe (model bench in the CI run of 7ecb573, fine_core extracted):

| Step (ns from the sampling edge), model / transistors | tt | ss_cold | ff_hot |
|---|---|---|---|
| 511 to 512 | 276 / 276 | 279 / 283 | 272 / 276 |
| 512 to 511 | 276 / 296 | 279 / 289 | 272 / 290 |
| 31 to 32 | 276 / 280 | 279 / 286 | 272 / 277 |
| 32 to 31 | 276 / 285 | 279 / 291 | 272 / 284 |
| small_step_error_pct | 6.76 | 4.12 | 6.21 |
| model_settle, full scale, worse edge (%) | 2.07 | 1.76 | 8.73 |

Before the hold was placed the model missed the small steps by up to 79 %, because the transistors' time was set by the kicks of the code change on fine_out, which the model does not contain. With the hold those kicks land while the output buffer holds the old level, and both settle in about 250 ns of hold plus the output buffer's own small step.

## Records

`make model_records` runs the model's block runs at tt once nominally and with 30 fixed-seed mismatch samples (runs/blocks.toml, bench model_blocks), takes the relative sigma of a coarse unit and the offset sigma of each buffer from them, and draws 1000 model samples (korladder/distribution.py, seed DISTRIBUTION_SEED). Each is swept over every code for its INL and DNL, the first 20 also get the 10 kHz tone, and the nominal model gets tones at 10.01 kHz and 499.8 kHz. The record is runs/model.txt, each draw's worst INL and DNL are in runs/model_draws.csv, and doc/model_spectrum.png and doc/model_inl.png are drawn from them.

`make model_fault` runs the model bench at tt on a copy of the tree with the coarse-string fault applied (runs/model_fault.txt).

The bench starts its two transistor decks (the full-scale step and the small steps, both with KLU) beside its block runs, so at ss_cold it takes about as long as the longer of them ([CI time](korladder-ci-time.md)).
