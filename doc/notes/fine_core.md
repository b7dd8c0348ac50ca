# fine_core as drawn

The drawn core holds the two interstage buffers and the fine string of the fine core. layout/fine_core.py draws it with gdstk and writes build/gds/fine_core.gds. Every transistor, tie, resistor and capacitor is a PCell of the PDK (SG13_dev), made one at a time by KLayout's Python module and copied into the gdstk library. The script adds the gate bars, the source and drain bars and every wire itself, as straight tracks.

## Floor plan

The even buffer is drawn once as the cell buffer_interstage and placed on the left. The odd buffer is the same cell mirrored about the vertical axis on the right, so the two are matched by construction. The fine string runs between them, level with the NMOS row of the buffers.

A buffer contains, from the top:

| Row | Content | Height (um) |
|---|---|---|
| pair | XM1 and XM2 in one common-centroid array, ntap above and below | 31.25 |
| PMOS | XMT, XMB, XSB, XPU, XMC, XM8, XP9, XM9, ntap above and below | 28 |
| NMOS | XM3 and XM4 in a common-centroid array, then XM3C, XM4C, XM7, XCB, XM5, XND, XNO, XNC, XNS, XNP, ptap above and below | 22 |
| capacitor | XCC as three cap_cmim of 40 x 120 um in parallel | 120 |

Both PMOS rows share one NWell tied to avdd. A channel of Metal4 tracks, one for each net of the row, runs under every row. Each device terminal drops to its track on a Metal3 stub. Nets that appear in more than one channel, and the ports, are joined by Metal5 trunks on the outer side of each buffer. The bottom channel carries avdd, vss, en and enb across the middle to the other buffer, and the ports ineven, inodd, ib_even and ib_odd.

## Arrays

Each side of the input pair is eight units of W = 125 um (four fingers of 31.25 um) at L = 2 um, 1000 um in total. The pair row of the even buffer reads, from left to right:

    D  A B B A  A B B A  A B B A  A B B A  D

where A is XM1 (gate inp), B is XM2 (gate out) and D is a dummy with every terminal on avdd. The mirror load is drawn as two units a side of 16 um at L = 10 um, as D A B B A D with A = XM3, B = XM4 and the dummies on vss. The fine string reads D0, XR0 to XR31, D1 at a 3 um pitch, wired as a serpentine, with each dummy shorted onto its end node. A ptap strip under the string ties the resistors' substrate to vss.

Every device size sits in the table at the top of the script. When a size changes in spice/buffer_interstage.spice, its line in that table is changed to match and the rows, channels and trunks move with it. The cascodes XM3C and XM4C (88 um) and XM5 (L = 2 um) were drawn at their new sizes this way.

## Results

| Figure | Value |
|---|---|
| Core, width x height | 539.9 x 261.6 um |
| Core area | 141,216 um2 |
| One buffer, with its trunks | 213.0 x 261.6 um |
| Fine string, with dummies and tie | 104.0 x 10.9 um |
| DRC (kit deck, maximal rule set) | 0 violations |
| LU.b, farthest N+ from a substrate tie | 12.75 um |
| LVS | 108 devices and 41 ports match |
| Wiring capacitance, whole core | 4277 fF |
| Wiring capacitance, n0 and n32 each | 619 fF |
| Wiring capacitance, ineven and inodd each | 394 fF |

Wires are kept at 0.3 um, under the wide-metal widths, and the LU.b and wide-metal measurement of tools/kit_rules.py finds no violation.

The core_settle testbench drives the extracted core from the real coarse string and trees, with the select lines switched through 1 kOhm, biases it from the bias block and loads it with the fine tree and the output buffer into 2 pF. The waveform holds n1 while code 1023 is applied and n0 after the return to code 0, and the band is 0.5 mV.

| Corner | Rising (ns) | Falling (ns) | Worse (ns) |
|---|---|---|---|
| tt | 398 | 384 | 398 |
| ss_cold | 580 | 522 | 580 |
| ff_hot | 250 | 400 | 400 |

These come from `signoff run signoff/fine_core.toml --out build/work/layout/run` on the extracted netlist (Magic, capacitance only), against the 1000 ns limit. The schematic of the core gives 395 ns at tt (`signoff sim signoff/fine_core.toml core_settle --corner tt --schematic`), so the drawn wiring costs about 3 ns.

## Planted fault

tests/faults/fine_core_wide_rail.patch widens the avdd and vss tracks of every channel to 0.85 um on the 0.8 um pitch. The gap to the next track drops to 0.225 um, which meets the plain Metal4 spacing but not the 0.24 um that M4.e asks beside a wide line, so DRC must fail.
