# Interstage buffer: input pair headroom at 0.400 V

The gm/ID tables show the problem before any bench. With the wells tied to the common source, the pair's |VGS| at ff_hot is only about 0.50 V, so at 0.400 V input its source sits near 0.90 V. A simple NMOS mirror load at gm/ID 4 to 5 has a gate near 0.85 to 0.93 V at ff_hot, which leaves the pair with no drain-source voltage. Running the load at gm/ID 8 or more would fit, but then the load's area for 0.12 mV referred offset puts the mirror pole near 6 MHz, well inside the 2 x GBW target.

We tie the pair's wells to avdd instead. The body effect lifts |VGS| by about 0.8 V (probe deck, 40 uA in 900 um at L = 2 um, VS = 1.0 V: 1.51 V at tt, 1.42 V at ff_hot against 0.68 V and 0.50 V with the well at the source). The operating-point bench (buffer_interstage_op) then reads:

| Corner | tail at 0.400 V in | load gate | pair VSD | tail VSD at 1.424 V in |
|---|---|---|---|---|
| tt | 1.692 V | 1.098 V | 0.91 V | 0.84 V |
| ss_cold | 1.713 V | 1.160 V | 0.85 V | 0.54 V |
| ff_hot | 1.634 V | 1.038 V | 0.96 V | 1.19 V |

Side effects to keep in mind:

- The gate-to-well capacitance (about 1.4 pF a side) now goes to avdd rather than to the tail, so it loads the input directly. The loop phase margin with 3.2 kOhm of rppd at the source drops by 5 to 9 degrees against an ideal source (buffer_interstage_ac).
- The pair's gm/ID falls from 17 in the VSB = 0 tables to about 15 at 40 uA.
- Mismatch of the body-effect coefficient is not in the kit's mismatch model, so the Monte Carlo offset does not include it.

As built: [buffer_interstage](buffer_interstage.md).
