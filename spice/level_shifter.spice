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

* OUTPUT BUFFERS
* Each latch node drives its own two-stage buffer, so out and outb both see
* the full drive and neither waits for the other.
XP1 bb b avdd avdd sg13_hv_pmos w=2u l=1u
XN1 bb b vss vss sg13_hv_nmos w=1u l=1u
XP2 out bb avdd avdd sg13_hv_pmos w=8u l=1u          ; 2 pF in about 11 ns at ss_cold, by simulation
XN2 out bb vss vss sg13_hv_nmos w=3u l=1u
XP3 ab a avdd avdd sg13_hv_pmos w=2u l=1u
XN3 ab a vss vss sg13_hv_nmos w=1u l=1u
XP4 outb ab avdd avdd sg13_hv_pmos w=8u l=1u
XN4 outb ab vss vss sg13_hv_nmos w=3u l=1u
.ends level_shifter
