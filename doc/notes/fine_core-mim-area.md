# fine_core: MIM area

## Problem
The first drawing placed each compensation capacitor XCC as one cap_cmim of 120 x 120 um. The kit's DRC deck refused both with MIM.g, which allows at most 5625 um2 of MIM in one device, against the 14400 um2 of each.

## Fix
We split each capacitor into three cap_cmim of 40 x 120 um (4800 um2 each), placed side by side 3 um apart. Each part has its own top-plate exit on TopMetal1 and its own bottom-plate exit on Metal5, and all of them land on the s1 and out tracks of the channel under the capacitors. The split follows the w of the capacitor, so the three parts merge in LVS to w = 120 um and l = 120 um, the size in spice/buffer_interstage.spice, and the netlist needs no change.

## Result
`signoff run signoff/fine_core.toml --only drc,lvs` then reported no DRC violation and a matched LVS, with the capacitor compared as one device of 14400 um2 a buffer.
