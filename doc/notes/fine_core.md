# fine_core as drawn

The drawn core holds the two interstage buffers and the fine string of the fine core. layout/fine_core.py draws it with gdstk and writes build/gds/fine_core.gds. Every transistor, tie, resistor and capacitor is a PCell of the PDK (SG13_dev), made one at a time by KLayout's Python module and copied into the gdstk library. The script adds the gate bars, the source and drain bars and every wire itself, as straight tracks.

## Floor plan

The even buffer is drawn once as the cell buffer_interstage and placed on the left. The odd buffer is the same cell mirrored about the vertical axis on the right, so the two are matched by construction. The fine string runs between them, level with the NMOS row of the buffers.

A buffer contains, from the top:

| Row | Content | Height (um) |
|---|---|---|
| pair | XM1 and XM2 in one common-centroid array, ntap above and below | 31.25 |
| PMOS | XMT, XMB, XSB, XPU, XMC, XM8, XP9, XM9, ntap above and below | 28 |
| NMOS | XM3 and XM4 in a common-centroid array, then XM3C, XM4C, XM7, XCB, XND, XNO, XNC, XNS, XNP and XM5 (under XM9), ptap above and below | 22 |
| capacitor | XCC as three cap_cmim of 40 x 120 um in parallel | 120 |

Both PMOS rows share one NWell tied to avdd. A channel of Metal4 tracks, one for each net of the row, runs under every row. Each device terminal drops to its track on a Metal3 stub. Nets that appear in more than one channel, and the ports, are joined by Metal5 trunks on the outer side of each buffer. The bottom channel carries avdd, vss, en and enb across the middle to the other buffer, and the ports ineven, inodd, ib_even and ib_odd.

The channels are in alphabetical order except under the pair, where the tracks read avdd, n1, inp, inn, dm, tail. inp and inn lie side by side, and each drain lies beside its own side's gate.

## Arrays

Each side of the input pair is eight units of W = 125 um (four fingers of 31.25 um) at L = 2 um, 1000 um in total. The pair row of the even buffer reads, from left to right:

    D  A B B A  A B B A  A B B A  A B B A  D

where A is XM1 (gate inp), B is XM2 (gate inn, the sense wire) and D is a dummy with every terminal on avdd. The mirror load is drawn as two units a side of 16 um at L = 10 um, as D A B B A D with A = XM3, B = XM4 and the dummies on vss. The fine string reads D0, XR0 to XR31, D1 at a 3 um pitch, wired as a serpentine, with each dummy shorted onto its end node. A ptap strip under the string ties the resistors' substrate to vss.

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
| Wiring capacitance, whole core | 4275 fF |
| Wiring capacitance, n0 and n32 each | 619 fF |
| Wiring capacitance, ineven and inodd each | 391 fF |

Wires are kept at 0.3 um, under the wide-metal widths, except the 2 um output strap on Metal5, which has no neighbour on its layer. The LU.b and wide-metal measurement of tools/kit_rules.py finds no violation.

The core_settle testbench drives the extracted core from the real coarse string and trees, with the select lines switched through 1 kOhm, biases it from the bias block and loads it with the fine tree and the output buffer into 2 pF. The waveform holds n1 while code 1023 is applied and n0 after the return to code 0, and the band is 0.5 mV.

| Corner | Rising (ns) | Falling (ns) | Worse (ns) |
|---|---|---|---|
| tt | 451 | 433 | 451 |
| ss_cold | 636 | 571 | 636 |
| ff_hot | 300 | 450 | 450 |

These come from `signoff run signoff/fine_core.toml` on the extracted netlist (Magic, capacitance only), against the 1000 ns limit, with the sense wires drawn and the bias and buffer netlists of the same commit. The layout before the sense wires gives 448 ns rising and 434 ns falling at tt on the same netlists (`signoff sim signoff/fine_core.toml core_settle --corner tt`), so the sense wires cost about 3 ns. The figures of the first drawing (398 ns at tt) were taken with earlier bias and buffer netlists.

## Sense wires

Each follower's feedback gates sense the string end that it drives. In the layout the gate net is inn, which meets out only at the string's end bar: the feed from the output stage lands at the bottom of the bar and the sense wire leaves from its top, where no current flows. XM9 and XM5 sit at the inner end of their rows and are joined by a 2 um Metal5 strap with two Via4 at each end, so the output stage's 80 uA stays off the out trunk. The first drawing sensed at the top of the trunk, which put n0 and n32 about 5 mV below their inputs ([the sense note](fine_core-sense.md)).

Capacitance-only extraction cannot see a DC drop on a wire, so runs/fine_core_rc.toml extracts the core with its wire resistances (parasitics = "rc", 2731 resistors) and `-D parasitics=c` gives the capacitance-only netlist of the same layout. benches/core_sense.sp holds six codes, in even and odd coarse segments at both ends and mid-scale, and prints n0 - ineven and n32 - inodd at each. The worst of the twelve figures is:

| Corner | With wire resistance (mV) | Capacitance only (mV) | Schematic (mV) |
|---|---|---|---|
| tt | 0.229 | 0.178 | |
| ss_cold | 0.154 | 0.118 | |
| ff_hot | 0.429 | 0.347 | 0.347 |

Every figure is negative and largest at code 16, and it shrinks towards code 1008 (by 0.07 mV at tt and 0.15 mV at ff_hot). The two ends agree within 8 uV at every code. Most of the error is the follower's own: at ff_hot the schematic gives the same figure as the capacitance-only netlist. The wiring adds 0.04 to 0.08 mV, the same at both ends and for both parities of the coarse segment. At ff_hot the 0.3 mV aim for the sense points is missed, by the schematic alone as well. We have not traced the wiring's share to one net. Probing the rails in the resistive netlist did not help, because Magic lumps each device terminal at one point and renumbers the pieces at every extraction.

The linearity sweep (benches/linearity.sp, nominal, Gray order) was run at the three corners on both netlists. korladder/boundaries.py reads two sweeps and prints the DNL at the 31 coarse boundaries and the largest difference between them.

| Corner | INL, rc / c (LSB) | DNL, rc / c (LSB) | Boundary DNL, mean, rc / c (LSB) | Largest boundary difference (LSB) | Largest INL difference (LSB) |
|---|---|---|---|---|---|
| tt | 0.0530 / 0.0503 | 0.0039 / 0.0024 | 0.0031 / 0.0017 | 0.0015 | 0.0031 |
| ss_cold | 0.0278 / 0.0257 | 0.0033 / 0.0019 | 0.0027 / 0.0014 | 0.0014 | 0.0026 |
| ff_hot | 0.2513 / 0.2468 | 0.0118 / 0.0103 | -0.0015 / -0.0031 | 0.0018 | 0.0067 |

The boundary DNL with wire resistance stays within 0.002 LSB of the capacitance-only sweep at every boundary and corner. The runs and their command lines are in runs/linearity_rc.txt:

    python3 tools/record_runs.py runs/fine_core_rc.toml build/records_rc.txt --benches linearity,core_sense --corners tt,ss_cold,ff_hot --samples 0 --jobs 2 --out build/records/rc
    python3 tools/record_runs.py runs/blocks.toml build/records_c.txt --benches linearity --corners tt,ss_cold,ff_hot --samples 0 --jobs 2 --out build/records/c
    python3 tools/record_runs.py runs/fine_core_rc.toml build/records_c_sense.txt -D parasitics=c --benches core_sense --corners tt,ss_cold,ff_hot --samples 0 --jobs 2 --out build/records/c_sense
    python3 -m korladder.boundaries rc=build/records/rc/linearity-CORNER/spec/linearity/CORNER/linearity.dat c=build/records/c/linearity-CORNER/spec/linearity/CORNER/linearity.dat

The schematic figure comes from `signoff sim runs/fine_core_rc.toml core_sense --corner ff_hot --samples 0 --schematic`.

Coupling in the pair channel (capacitance-only netlist, even buffer) is 89.9 fF from ineven to n1 and 67.5 fF from n0 to dm, against 90.6 and 52.9 fF in the first drawing. The inn stubs still cross the n1 track on their way down, so the two are not equal.

## Planted fault

tests/faults/fine_core_wide_rail.patch widens the avdd and vss tracks of every channel to 0.85 um on the 0.8 um pitch. The gap to the next track drops to 0.225 um, which meets the plain Metal4 spacing but not the 0.24 um that M4.e asks beside a wide line, so DRC must fail.
