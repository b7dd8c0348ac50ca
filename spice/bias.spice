.subckt bias en enb ib_even ib_odd ib_out bias_ok dvdd avdd vss

* CORE
XMP1 pg pg avdd avdd sg13_hv_pmos w=24u l=2u ng=2 ; mirror diode, gm/ID 10 at 5 uA
XMP2 ng pg avdd avdd sg13_hv_pmos w=24u l=2u ng=2 ; matches XMP1
XMN1 ng ng vss vss sg13_hv_nmos w=24u l=2u ng=2 ; gm/ID 15 at 5 uA
XMN2 pg ng rs vss sg13_hv_nmos w=96u l=2u ng=8 ; K = 4
XRC1 rs r1 vss rppd w=0.5u l=12u ; 12.4 kOhm in two units sets 5 uA
XRC2 r1 vss vss rppd w=0.5u l=12u

* OUTPUT MIRRORS
XMO1 ib_even ng vss vss sg13_hv_nmos w=24u l=2u ng=2 ; copy of XMN1
XMO2 ib_odd ng vss vss sg13_hv_nmos w=24u l=2u ng=2 ; copy of XMN1
XMO3 ib_out ng vss vss sg13_hv_nmos w=24u l=2u ng=2 ; copy of XMN1

* POWER-DOWN
* trip is preset high, so the detector reads low supply until the I_d copy pulls it down.
XMD1 pg en avdd avdd sg13_hv_pmos w=1u l=0.5u
XMD2 ng enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD3 dn enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD4 good enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD5 trip en avdd avdd sg13_hv_pmos w=1u l=0.5u

* START-UP
XMS1 s1 enb avdd avdd sg13_hv_pmos w=0.5u l=10u ; weak pull-up, 50 um in five segments
XMS2 s2 enb s1 avdd sg13_hv_pmos w=0.5u l=10u
XMS3 s3 enb s2 avdd sg13_hv_pmos w=0.5u l=10u
XMS4 s4 enb s3 avdd sg13_hv_pmos w=0.5u l=10u
XMS5 kick enb s4 avdd sg13_hv_pmos w=0.5u l=10u
XMS6 kick ng vss vss sg13_hv_nmos w=4u l=0.5u ; releases the kick once the core runs
XMS7 kick enb vss vss sg13_hv_nmos w=1u l=0.5u
XMS8 pg kick vss vss sg13_hv_nmos w=0.5u l=2u ; pulls the mirror on from the zero state

* SUPPLY DETECTOR
XMR1 d1 enb avdd avdd sg13_hv_pmos w=4u l=0.5u ; switch, small drop at 3 uA
XMR2 d2 d2 d1 avdd sg13_hv_pmos w=30u l=2u ; gm/ID 15 at 2 uA
XRD1 d2 d3 vss rppd w=0.5u l=70u ; 289 kOhm in eight units, same width as XRC1
XRD2 d3 d4 vss rppd w=0.5u l=70u
XRD3 d4 d5 vss rppd w=0.5u l=70u
XRD4 d5 d6 vss rppd w=0.5u l=70u
XRD5 d6 d7 vss rppd w=0.5u l=70u
XRD6 d7 d8 vss rppd w=0.5u l=70u
XRD7 d8 d9 vss rppd w=0.5u l=70u
XRD8 d9 d10 vss rppd w=0.5u l=70u
XMR6 d10 d10 dn vss sg13_hv_nmos w=40u l=2u ; gm/ID 22 at 2 uA
XMR3 dn dn vss vss sg13_hv_nmos w=40u l=2u ; gm/ID 22 at 2 uA
XMR4 trip dn vss vss sg13_hv_nmos w=40u l=2u ; copy of XMR3
XMR5 good dn vss vss sg13_hv_nmos w=40u l=2u ; copy of XMR3

* REFERENCES FROM THE CORE
XMA1 trip pg avdd avdd sg13_hv_pmos w=7.5u l=2u ; 1.56 uA, sets the threshold
XMA2 hy pg avdd avdd sg13_hv_pmos w=1.2u l=2u ; 0.12 V of hysteresis
XMA3 trip ok_a hy avdd sg13_hv_pmos w=1u l=0.5u ; drops the share once bias_ok is high
XMB1 good pg avdd avdd sg13_hv_pmos w=28.8u l=2u ng=3 ; 6 uA, current-good check

* DECISION
* The kick input holds bias_ok low until the core has left the zero state, even at low AVDD.
XMI1 goodb good avdd avdd sg13_hv_pmos w=1u l=0.5u
XMI2 goodb good vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG1 g1 trip avdd avdd sg13_hv_pmos w=2u l=0.5u
XMG2 g2 goodb g1 avdd sg13_hv_pmos w=2u l=0.5u
XMG3 g3 enb g2 avdd sg13_hv_pmos w=2u l=0.5u
XMG4 ok_a kick g3 avdd sg13_hv_pmos w=2u l=0.5u
XMG5 ok_a trip vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG6 ok_a goodb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG7 ok_a enb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG8 ok_a kick vss vss sg13_hv_nmos w=0.5u l=0.5u

* DVDD OUTPUT
XML1 okb_d ok_a dvdd dvdd sg13_hv_pmos w=2u l=0.5u ; hv gate takes the AVDD swing
XML2 okb_d ok_a vss vss sg13_hv_nmos w=0.5u l=0.5u
XML3 bias_ok okb_d dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XML4 bias_ok okb_d vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bias
