# Linearity sweep: no operating point at fs, -40 C

## Problem
With fine_core extracted from its drawn layout, the linearity bench found no operating point at fs, 3.0 V, -40 C (crossing run of `make crossings`). Dynamic and true gmin stepping and source stepping all failed, and the transient operating point stopped with a timestep too small after 30 minutes. On the schematic core the same corner converges at once (INL 0.022 LSB). Raising itl1 to 1000 with 50 gmin and source steps did not help. The extracted netlist has no floating net; it has 280 transistors against the schematic's 82, one for each finger.

## Fix
A `.nodeset` on the bias core (ng at 0.67 V, the resistor node rs at 52 mV) and on the followers at code 0 (n0, n32 and vout) gives Newton a start near the solution. The values are the schematic's operating point at fs, -40 C.

## Result
The extracted core converges at fs, -40 C (INL 0.022 LSB, DNL 0.002 LSB, 155 s) and gives the same figures at tt as before the change (INL 0.050 LSB, 49 s), both from `signoff sim` with one nominal sample. The crossing runs are recorded in runs/crossings.txt.

As built: [korladder](../../README.md).

## Instance name
The bench first named its dac_core instance Xcore, the name of dac_core's own fine_core instance. signoff, which swaps that instance for the extracted core, then rewrote the bias nodesets to xcore.xbias_ng and xcore.xbias_rs, and ngspice ignored them as non-existent nodes. The bench's instance is now Xdac and its nodesets name xdac.xbias.ng, xdac.xbias.rs, xdac.n0 and xdac.n32. The run.log of `signoff sim signoff/korladder.toml linearity --corner C --samples 0` has no warning at tt, ss_cold or ff_hot, and the figures are those before the rename (INL 0.050, 0.026 and 0.247 LSB). The sweep took 36, 93 and 45 s against 47 and 51 s at tt and ff_hot before it.
