* DVDD to AVDD level shifter with a clear into the off state
.subckt level_shifter in out outb clr dvdd avdd vss

* INPUT INVERTER, DVDD
XPI inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XNI inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH
* The pull-downs see only DVDD on their gates, so they are wide and the
* cross-coupled PMOS are long and narrow: the latch must flip at ss_cold with
* DVDD at 1.08 V against PMOS loads at 3.6 V.
XNA a in vss vss sg13_hv_nmos w=4u l=0.45u          ; 1.08 V gate drive at ss_cold
XNB b inb vss vss sg13_hv_nmos w=4u l=0.45u
XPA a b avdd avdd sg13_hv_pmos w=0.3u l=2u           ; weak load
XPB b a avdd avdd sg13_hv_pmos w=0.3u l=2u
XNC b clr vss vss sg13_hv_nmos w=1u l=0.45u          ; forces the off state while DVDD is absent

* OUTPUT BUFFER, AVDD
XP1 outb b avdd avdd sg13_hv_pmos w=1u l=0.45u
XN1 outb b vss vss sg13_hv_nmos w=0.5u l=0.45u
XP2 out outb avdd avdd sg13_hv_pmos w=2u l=0.45u     ; drives a tree's gate line
XN2 out outb vss vss sg13_hv_nmos w=1u l=0.45u
.ends level_shifter
