# bias_ok detector

The detector compares I_d = (AVDD - VSG - 2 VGS)/Rd, from a leg of one PMOS diode, 289 kOhm of rppd and two NMOS diodes, against two copies of the core current. Node trip falls once I_d exceeds 1.56 uA (0.3 times the core current), which sets the AVDD threshold. Node good stays high while a 6 uA copy exceeds I_d, so bias_ok also needs the core current near its final value. The PTAT term of the core (I*R) rises with temperature while the diode drops fall, and the threshold ends up higher at ss_cold, where the buffers need more headroom.

## Glitches on enable and on the supply ramp
In the first cut trip was preset low. On enable the core overshoots to three times its final current, good rose before trip was pulled up, and bias_ok pulsed high for about 10 ns at tt. On the 10 us AVDD ramp bias_ok rose at AVDD = 1.17 V, when no node in the detector was driven. We preset trip high in power-down and added the start-up kick node as a fourth input of the NOR, so bias_ok stays low until the core has left the zero state. Neither glitch is seen now in the startup testbench at tt, ss_cold or ff_hot.

## Current check failing at high AVDD
With the two NMOS diodes in the leg, I_d grows by more than 2 times from the threshold to 3.6 V. At a ratio of 2 between the good and trip copies, bias_ok fell again near 3.5 V and the NOR inputs sat mid-rail (up to 147 uA at ss_cold in the slow ramp). The good copy is now 3 times the trip copy.

## Thresholds
Slow ramp 0 to 3.6 V and back over 210 us, scratch testbench, schematic:

| Corner | Rising (V) | Falling (V) |
|---|---|---|
| tt | 2.65 | 2.53 |
| ss_cold | 2.86 | 2.76 |
| ff_hot | 2.40 | 2.26 |

On the 10 us ramp of the startup testbench bias_ok rises at 2.73 V (tt), 2.94 V (ss_cold) and 2.48 V (ff_hot), because the trip node slews slowly with a small overdrive. The ss_cold margin to its 3.0 V supply is only 60 mV on that ramp.

## Threshold too close to 3.0 V
With slow transistors, bcs rppd and -40 C (3.0 V) bias_ok rose only at the end of the 10 us ramp (3.0 V), and EN to bias_ok took 532 ns in the startup testbench. The trip copy was 2 uA, which put 0.58 V across Rd on top of the three diode drops.

A first try cut Rd to 182 kOhm. That lowered the threshold, but it also raised I_d at full supply above the 6 uA good copy, so bias_ok fell again once the buffers drew current and the sequencer restarted its count. We kept Rd and cut the trip copy XMA1 to 1.56 uA instead, which moves only the trip point. The good copy (XMB1) keeps its 6 uA. A cut to 1.25 uA lowered the threshold further, but then READY came before VOUT on the slow AVDD ramp at tt (see the spread note).

| Corner | bias_ok on the 10 us ramp | EN to bias_ok |
|---|---|---|
| tt | 2.58 V | 264 ns |
| ss_cold | 2.82 V | 372 ns |
| ss, bcs rppd, -40 C, 3.0 V | 2.87 V | 376 ns |
| ff_hot | 2.28 V | 238 ns |

These come from `signoff sim` of startup (signoff/korladder.toml) and bias_startup (runs/blocks.toml) on the schematic. The static thresholds (bias_detector) are recorded in runs/bias.txt at the locked corners and in runs/crossings.txt at the crossings, and the whole circuit on the slow AVDD ramp is run by `make avdd_ramp`; [the spread note](bias-detector-spread.md) compares the two. The slow-ramp table above is from the first cut and was not run again.

As built: [bias](bias.md).
