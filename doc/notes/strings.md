# Resistor strings as built

The DAC has two rppd strings, coarse_string and fine_string. Both are written by tools/regular.py, which holds their unit sizes and the reasons for them, so a change is made in the script and `make regular` writes the netlists again.

coarse_string is 32 units of 250 Ohm between t0 (REFBOT, 0.400 V) and t32 (REFTOP, 1.424 V), 8 kOhm in all, so it draws 128 uA from REFTOP. The even taps, both ends included, go to tree_even and the odd taps to tree_odd. fine_string is 32 units of 1 kOhm between n0 and n32, which the even and odd interstage buffers drive. It spans one coarse step (32 mV), so it carries 1 uA and loads each buffer with 32 kOhm. Each string has one dummy unit at each end, with both of its terminals on the end node. The third terminal of every unit goes to vss.

## Devices

| Device | Type | W / L (um) | Value | W*L | Reason |
|---|---|---|---|---|---|
| coarse_string XR0 to XR31 | rppd | 14 / 13.2 | 250 Ohm | 185 um2 | 0.11 % sigma of a unit |
| coarse_string XD0, XD1 | rppd | 14 / 13.2 | | | end dummies on t0 and t32 |
| fine_string XR0 to XR31 | rppd | 2 / 7.45 | 1 kOhm | 15 um2 | 0.4 % sigma of a unit |
| fine_string XD0, XD1 | rppd | 2 / 7.45 | | | end dummies on n0 and n32 |

The values, areas and sigmas are those in the netlist comments. The fine string is drawn inside fine_core, where it takes 104.0 x 10.9 um with its dummies and substrate tie (fine_core as drawn, Results).

## Results

The strings have no block bench of their own. They are judged through the linearity bench of the whole signal path. The korladder README (Results) gives these figures from one `signoff run signoff/korladder.toml` on the schematic, each the worst of 20 fixed-seed mismatch samples at its corner:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DNL (LSB) | 0.046 | 0.047 | 0.045 |
| End-point INL (LSB) | 1.10 | 1.09 | 1.15 |
| Smallest step (LSB) | 0.958 | 0.957 | 0.958 |

The same figures include the trees, the buffers' offsets and their mismatch, so they bound the strings' share rather than isolate it. The 20 Ohm reference sources of that bench cost about 2.6 mV at each end, a gain error that the end-point rows do not see.

## Problem notes

No problem note has been written for the strings.
