# Own measure of LU.b and wide-metal spacing

We measure two groups of rules from the SG13G2 layout rules (LU.b in section 7.2, the wide-metal spaces in sections 5.16, 5.17 and 5.25) on every drawn GDS with tools/kit_rules.py, besides the kit's DRC deck that signoff runs. The script reads each file with the klayout Python module (PyPI package klayout), flattens its only top cell and merges every layer before it measures, so touching shapes of one net count as one polygon. It prints one line for each violation with the rule, the layer, the place in um and the measured figure, then a closing line for the file:

    build/gds/fine_core.gds: lu_b_violations = 0, wide_space_violations = 0, nplus_areas = 32, substrate_ties = 5, lu_b_farthest_um = 12.750

The exit status is 0 when every file is clean, 1 when any violation is found and 2 when no file is given or a file is missing, empty, not a GDSII stream, unreadable, without a top cell, with more than one top cell or with an empty top cell. Every file is still read when an earlier one fails.

## Layers

Only the drawing datatype of each layer is read, so pins, fill and the other purposes are ignored.

| Layer | GDS | Use |
|---|---|---|
| Activ | 1/0 | N+ areas and ties |
| Cont | 6/0 | marks a tie |
| nSD:block | 7/21 | Activ under it is not N+ |
| pSD | 14/0 | p+ Activ |
| NWell | 31/0 | the well |
| Metal1 to Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 | wide-metal spacing |
| TopMetal2 | 134/0 | wide-metal spacing |

## LU.b

An N+ area is Activ that is covered neither by pSD nor by nSD:block, outside NWell. A substrate tie is Activ under pSD, outside NWell, that holds at least one Cont. p+ Activ without a contact, or inside an NWell, is not a tie. PWell:block is not read, so N+ under it is still checked.

Every point of every N+ area must lie within 20 um of a tie. We grow each tie edge into a stadium of that radius (a polygon inscribed in the circle, within half a database unit of it) and subtract the stadiums from the N+ areas. Whatever is left is a violation, one for each connected piece. The figure of a piece is the smallest radius at which the ties cover it, found by doubling and then bisection to one database unit, and its place is a point of the last piece left uncovered. The same search over all N+ areas gives lu_b_farthest_um for the file. The farthest point is often not a corner of the N+ area (the middle of a strip between two ties, or the centre of an area inside a guard ring), which is why we search by coverage instead of measuring from vertices.

The kit's deck flags only N+ polygons that do not touch an octagon grown 20 um around the ties, so a long strip that starts near a tie passes there whatever its length. Our measure is stricter and must hold as well.

## Wide-metal spacing

| Rule | Layer | Line wider than (um) | Run longer than (um) | Minimum space (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.30 | 1.0 | 0.22 |
| M1.f | Metal1 | 10.0 | 10.0 | 0.60 |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 | 1.0 | 0.24 |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 | 5.0 | 50.0 | 5.0 |

The wide part of a layer is what survives shrinking it by half the width limit and growing it back, so a line exactly at the limit is not wide. We take every space and notch of the merged layer below the minimum whose facing edges overlap by more than the run limit (projection metric), and keep a pair where a stretch of a wide line's edge longer than the run limit lies along the gap. A notch inside one polygon is therefore checked like a space between two. The figure is the space and the wide run, placed at the centre of the gap. Inductor regions are not excluded from TM2.bR, because korladder has none.

## Test cases

tests/cases/kit_rule_layouts.py writes the layouts into a folder it is given, and tests/test_kit_rules.py runs the script on them in a temporary folder. The GDS files are never kept in the project.

| Case | Layout | Expected |
|---|---|---|
| lu_strip_19p9, lu_strip_20p1 | tie and an N+ strip whose far end is 19.9 or 20.1 um away | pass 19.900, fail 20.100 at the far end |
| lu_strip_21 | strip from 1.5 um to 21 um from the tie, centre 10.75 um away | fail 21.000 |
| lu_two_strips | two failing strips | two violations, 20.100 and 21.587, each at its own far end |
| lu_diagonal_19p94, lu_diagonal_20p08 | N+ square off the tie's corner | pass 19.940, fail 20.082 (Euclidean distance) |
| lu_between_19p9, lu_between_20p1 | strip between two ties | pass, fail 20.100 at the midpoint |
| lu_guard_ring_19p9, lu_guard_ring_20p1 | N+ square inside a tie ring | pass, fail 20.100 at the centre |
| lu_tie_in_nwell, lu_tie_without_contact | near p+ in an NWell, or without Cont | fail 26.000 and 23.000 from the real tie |
| lu_in_nwell, lu_not_nplus | N+ inside an NWell, Activ under pSD or nSD:block | pass, no N+ area |
| lu_no_tie | N+ and no tie | fail, lu_b_farthest_um = inf |
| m1_space_0p21, m1_space_0p22 | 0.31 um line, 1.1 um run | fail M1.e 0.210, pass |
| m1_width_0p30 | 0.30 um line, 0.19 um space | pass |
| m1_run_1p0 | 0.31 um line, 0.21 um space, 1.0 um run | pass |
| m1_wide10_0p59, m1_wide10_0p60 | 10.1 um line, 10.1 um run | fail M1.f 0.590, pass |
| m1_wide10_run10, m1_width10_0p59 | run of exactly 10 um, width of exactly 10 um | pass |
| m1_notch | U of 0.31 um arms, 0.21 um notch 1.5 um deep | fail M1.e 0.210 over 1.500 |
| m1_merged | 0.4 um line drawn as overlapping strips | one violation, no false space inside |
| m1_hierarchy | one line in a subcell placed twice | fail M1.e after flattening |
| m1_wrong_layers | violations on Metal1 pin and TopMetal1 | pass |
| m1_m2_thresholds | Metal1 0.40/0.23 and Metal2 0.35/0.21 | pass (each fails under the other layer's rule) |
| mn_space_0p23, mn_space_0p24, mn_width_0p39 | 0.40 or 0.39 um lines on Metal2 to Metal5 | four fails, pass, pass |
| mn_wide10_0p59 | 10.1 um lines on Metal2 to Metal5 | four fails at 0.590 |
| tm2_space_4p9, tm2_space_5p0, tm2_run_50, tm2_width_5p0 | TopMetal2 5.1 um line, 50.1 um run, and the two edges | fail TM2.bR 4.900, then three passes |
| garbled, truncated, no_cell, two_tops, empty_top, empty | damaged or ambiguous files | exit 2 |

The tests also check a missing file, a call with no file, and the exit status of several files in either order.

## Results

| Layout | lu_b_violations | wide_space_violations | Farthest N+ from a tie (um) |
|---|---|---|---|
| fine_core | 0 | 0 | 12.750 |

In fine_core no space within three times the minimum lies beside a wide line on any layer. The farthest N+ point is midway between the tie rows above and below the transistors, 26 um apart.
