# Bias start-up

## Kick never released
The first cut ran the core at 9 uA instead of 5 uA at tt (operating-point transient in the scratch testbench). The kick node sat at 0.54 V, so XMS8 kept sinking current from the PMOS diode and the NMOS diode carried the extra. The release device (XMS6, 2/1 um) could not sink the current of the weak pull-up at the core's VGS. We widened XMS6 to 4/0.5 um and weakened XMS8 to 0.5/2 um; the kick node now rests at 11 to 56 mV over corners.

## Slow settling after enable
With the core NMOS and output mirrors at L = 4 um, the enable case of the startup testbench took 611 ns at tt to enter 2 % of the final current (limit 500 ns). The gate node carried about 7 pF, and the positive loop of the beta multiplier (loop gain about 0.5 with K = 4) doubles its time constant, so the overshoot after the kick decayed with about 70 ns. We moved the core NMOS and the three output copies to L = 2 um at the same gm/ID, which cuts the gate area by 3.4. The enable case now settles in 323 ns (tt), 344 ns (ss_cold) and 308 ns (ff_hot).

| Corner | start_ns | enable_ns | ramp_ns |
|---|---|---|---|
| tt | 323 | 323 | 0 |
| ss_cold | 344 | 344 | 1 |
| ff_hot | 308 | 308 | 0 |

These figures come from `signoff sim` of the startup testbench on the schematic. The zero-current state is left at every corner because the enable case starts from the power-down state (mirror gate at AVDD, NMOS gate at VSS).
