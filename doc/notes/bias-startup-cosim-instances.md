# Start-up bench: one sequencer a run

## Problem
The first version of the real-load start-up bench held two copies of the bias block, its buffers and the sequencer, one for the supply ramp and one for the enable edge. ngspice ended with exit code -11 at the operating point, after warning of a duplicate value in cm_irreversible() for the second d_cosim instance. Both instances loaded the same Verilator library, build/cosim/sequencer_cosim.so.

## Fix
The bench now holds one copy on one timeline. AVDD ramps over 10 us with EN high (the supply case), EN falls at 20 us and rises again at 30 us with AVDD up (the enable case). Each figure is measured in its own window.

## Result
The bench runs at every corner in 2 to 3 minutes (`signoff sim signoff/korladder.toml startup --corner C`). Decks that need the sequencer twice must be split into two runs.

As built: [bias](bias.md).
