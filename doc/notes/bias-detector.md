# bias_ok detector

The detector compares I_d = (AVDD - VSG - 2 VGS)/Rd, from a leg of one PMOS diode, 289 kOhm of rppd and two NMOS diodes, against two copies of the core current. Node trip falls once I_d exceeds 2 uA (0.4 times the core current), which sets the AVDD threshold. Node good stays high while 3 times that copy exceeds I_d, so bias_ok also needs the core current near its final value. The PTAT term of the core (I*R) rises with temperature while the diode drops fall, and the threshold ends up higher at ss_cold, where the buffers need more headroom.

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
