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

These figures come from `signoff sim` of the startup testbench on the schematic, whose outputs were then loaded by 4/4 um PMOS diodes. The zero-current state is left at every corner because the enable case starts from the power-down state (mirror gate at AVDD, NMOS gate at VSS).

## Real loads
The diode loads hid the buffers' bias inputs. With one interstage buffer's bias diode, tail gate and switch on ib_even from the start, the core took 1144 ns at tt. In the circuit the buffers are off until buf_en, eight cycles after bias_ok, so the core starts into their open switches and takes the tail gates (about 4 pF each) only later. The startup testbench now holds the bias block, the three buffers, the enable shifters, the DVDD monitor and the sequencer in d_cosim, and reads the core current on its resistor (rs):

| Corner | start_ns | bias_ok_ns | buf_en_ns | bias_kick_ns | buffer_even_ns | buffer_out_ns |
|---|---|---|---|---|---|---|
| tt | 377 | 264 | 750 | 98 | 1296 | 467 |
| ss_cold | 391 | 372 | 850 | 111 | 1603 | 703 |
| ff_hot | 367 | 238 | 700 | 90 | 1073 | 723 |

bias_kick_ns is the recovery of the core from the kick that buf_en gives it through the output mirrors' drains. buffer_*_ns is each buffer's supply current from buf_en to within 2 % of its final value, which stays inside the 1.8 us buffer window. Figures from `signoff sim signoff/korladder.toml startup --corner C`, schematic, with the detector of the threshold note.

As built: [bias](bias.md).

## No operating point at fs, -40 C
With the trip copy at 1.56 uA, the crossing runs of buffer_interstage_dc and stability at fs, 3.0 V, -40 C found no operating point (`make crossings`: gmin and source stepping failed, then the transient operating point stopped with a timestep too small at xbias.pg). A `.nodeset` on the bias block's ng (0.67 V) and rs (52 mV), the running state at that corner, lets Newton start near it; both benches then converge there (A0 89.0 / 94.4 dB, phase margin 92 degrees), from `signoff sim runs/blocks.toml BENCH --corner fs_cold`. The nodeset sits in those two benches and in the linearity bench, whose supplies are up at the operating point; inside the block it would also seed the benches that ramp their supplies from 0, where it slowed the settle bench's start at ss_cold.
