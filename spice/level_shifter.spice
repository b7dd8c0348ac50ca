* DVDD to AVDD level shifter with a clear into the off state
.subckt level_shifter in out outb clr dvdd avdd vss

* INPUT INVERTER
XPI inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XNI inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH
* Every hv device that blocks AVDD when off is at least 1 um long, because at
* 0.45 um drain-induced barrier lowering raises the off current at 3.6 V and
* 125 C about tenfold.
XNA a in vss vss sg13_hv_nmos w=4u l=1u              ; 33 uA with 1.08 V on the gate at ss_cold
XNB b inb vss vss sg13_hv_nmos w=4u l=1u
XPA a b avdd avdd sg13_hv_pmos w=0.5u l=2u           ; about 6 uA, a fifth of the pull-down
XPB b a avdd avdd sg13_hv_pmos w=0.5u l=2u
XNC b clr vss vss sg13_hv_nmos w=1u l=1u             ; outweighs XPB with AVDD on its gate

* SPLIT
* Both outputs are taken from node b alone. Its slow rise through XPB then
* delays out and outb alike, where one output per latch node put the whole
* pull-up delay between them.
XP1 x b avdd avdd sg13_hv_pmos w=8u l=1u             ; sharp edge at x for both paths
XN1 x b vss vss sg13_hv_nmos w=3u l=1u

* TRUE PATH
XNT x avdd y vss sg13_hv_nmos w=2u l=0.45u           ; always on, stands in for XP3/XN3's delay
XPT x vss y avdd sg13_hv_pmos w=4u l=0.45u
XP2 out y avdd avdd sg13_hv_pmos w=16u l=1u          ; c0 line in about 1.5 ns, by simulation
XN2 out y vss vss sg13_hv_nmos w=6u l=1u

* COMPLEMENT PATH
XP3 z x avdd avdd sg13_hv_pmos w=12u l=1u            ; z's edges as sharp as y's, by simulation
XN3 z x vss vss sg13_hv_nmos w=3u l=1u
XP4 outb z avdd avdd sg13_hv_pmos w=16u l=1u         ; as XP2 and XN2
XN4 outb z vss vss sg13_hv_nmos w=6u l=1u

* DESKEW PAIR
* A weak inverter from each output back to the other holds the leading
* output until the lagging one moves. It matters most on light lines, where
* the paths' own mismatch is the larger part of the skew.
XPK out outb avdd avdd sg13_hv_pmos w=6u l=1u        ; wider pair trades fs_cold skew for sf_hot skew
XNK out outb vss vss sg13_hv_nmos w=1.5u l=1u
XPL outb out avdd avdd sg13_hv_pmos w=6u l=1u
XNL outb out vss vss sg13_hv_nmos w=1.5u l=1u
.ends level_shifter
