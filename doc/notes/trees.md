# Switch trees as built

Three transmission-gate trees select the taps, tree_even and tree_odd on the coarse string and tree_fine on the fine string. All three are written by tools/regular.py, which holds the switch sizes and the reasons for them, so a change is made in the script and `make regular` writes the netlists again. The code reaches the trees unchanged from the sequencer, and the mapping from code to taps lies entirely in the trees.

Every tree is built from one 2:1 mux of four hv devices. Input a passes through an NMOS and a PMOS while sel is low, and input b while sel is high. The trees use the shifted code lines and their complements (c0 and c0b and so on) on AVDD.

- tree_even has a first level of sixteen muxes that choose t(2i) or t(2i+2) by c0, then a 16:1 tree on c[4:1]. Its path has five switches in series, and its output ineven feeds the even interstage buffer.
- tree_odd is a 16:1 tree on c[4:1] over the odd taps t1 to t31, followed by one always-on transmission gate (XNS with its gate at avdd, XPS with its gate at vss). That gate matches the even path's fifth switch, so both buffers see the same source impedance.
- tree_fine has two mirrored 32:1 trees on f[4:0]. The even segment reads n(f) from n0 to n31 and the odd segment reads n(32-f) from n32 to n1, and a root mux on c0 picks between them, so the fine code reverses on odd coarse segments. Its path has six switches in series, and its output feeds the output buffer.

## Devices

| Tree | Muxes | Transistors | Switch W / L (um), NMOS and PMOS | Reason |
|---|---|---|---|---|
| tree_even | 31 | 124 | 20 / 0.45 | 180 Ohm a gate at ss_cold with 1.424 V at AVDD 3.0 V, five in series under 1 kOhm |
| tree_odd | 15, and the always-on gate | 62 | 20 / 0.45 | as tree_even |
| tree_fine | 63 | 252 | 6 / 0.45 | 600 Ohm a gate, six in series under 4 kOhm |

The on-resistances are those in the comments of tools/regular.py.

## Results

The trees have no block bench of their own. They are judged through the linearity bench of the whole signal path, and their resistance and capacitance sit in the source of the buffers in the stability and settle benches. The korladder README (Results) gives these linearity figures from one `signoff run signoff/korladder.toml` on the schematic, each the worst of 20 fixed-seed mismatch samples at its corner:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DNL (LSB) | 0.046 | 0.047 | 0.045 |
| End-point INL (LSB) | 1.10 | 1.09 | 1.15 |
| Smallest step (LSB) | 0.958 | 0.957 | 0.958 |

The sweep covers all 1024 codes, and a wrong tap at any code would show as a step error of many LSB.

## Problem notes

No problem note has been written for the trees.
