.subckt bias en enb reftop ib_even ib_odd ib_out bias_ok dvdd avdd vss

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
* al and rl are preset high, so the detector reads low supply and no REFTOP
* until its comparators have settled.
XMD1 pg en avdd avdd sg13_hv_pmos w=1u l=0.5u
XMD2 ng enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD3 dn enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD4 good enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD5 c1 en avdd avdd sg13_hv_pmos w=1u l=0.5u
XMD6 c2 enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD7 q1 en avdd avdd sg13_hv_pmos w=1u l=0.5u
XMD8 q2 enb vss vss sg13_hv_nmos w=1u l=0.5u
XMD9 mv en avdd avdd sg13_hv_pmos w=1u l=0.5u

* START-UP
XMS1 s1 enb avdd avdd sg13_hv_pmos w=0.5u l=10u ; weak pull-up, 50 um in five segments
XMS2 s2 enb s1 avdd sg13_hv_pmos w=0.5u l=10u
XMS3 s3 enb s2 avdd sg13_hv_pmos w=0.5u l=10u
XMS4 s4 enb s3 avdd sg13_hv_pmos w=0.5u l=10u
XMS5 kick enb s4 avdd sg13_hv_pmos w=0.5u l=10u
XMS6 kick ng vss vss sg13_hv_nmos w=4u l=0.5u ; releases the kick once the core runs
XMS7 kick enb vss vss sg13_hv_nmos w=1u l=0.5u
XMS8 pg kick vss vss sg13_hv_nmos w=0.5u l=2u ; pulls the mirror on from the zero state

* CURRENT CHECK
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
XMR5 good dn vss vss sg13_hv_nmos w=40u l=2u ; copy of XMR3
XMB1 good pg avdd avdd sg13_hv_pmos w=28.8u l=2u ng=3 ; 6 uA from the core

* SUPPLY DIVIDER
* The top unit is shorted while AVDD reads good, which moves the AVDD tap to
* 19/35 and the falling threshold down by 2.8 %.
XMV1 v36 enb avdd avdd sg13_hv_pmos w=4u l=1u ; switch, 0.19 nA with XMH in power-down at ff_hot, drop under 0.4 %
XMH v36 al v35 v36 sg13_hv_pmos w=4u l=0.5u ; hysteresis, own well on v36 so its junctions do not leak into the divider
XRV36 v36 v35 vss rppd w=0.5u l=70u ; 36 units of 36 kOhm, 1.3 MOhm
XRV35 v35 v34 vss rppd w=0.5u l=70u
XRV34 v34 v33 vss rppd w=0.5u l=70u
XRV33 v33 v32 vss rppd w=0.5u l=70u
XRV32 v32 v31 vss rppd w=0.5u l=70u
XRV31 v31 v30 vss rppd w=0.5u l=70u
XRV30 v30 v29 vss rppd w=0.5u l=70u
XRV29 v29 v28 vss rppd w=0.5u l=70u
XRV28 v28 v27 vss rppd w=0.5u l=70u
XRV27 v27 v26 vss rppd w=0.5u l=70u
XRV26 v26 v25 vss rppd w=0.5u l=70u
XRV25 v25 v24 vss rppd w=0.5u l=70u
XRV24 v24 v23 vss rppd w=0.5u l=70u
XRV23 v23 v22 vss rppd w=0.5u l=70u
XRV22 v22 v21 vss rppd w=0.5u l=70u
XRV21 v21 v20 vss rppd w=0.5u l=70u
XRV20 v20 v19 vss rppd w=0.5u l=70u
XRV19 v19 v18 vss rppd w=0.5u l=70u ; AVDD tap, k = 19/36
XRV18 v18 v17 vss rppd w=0.5u l=70u
XRV17 v17 v16 vss rppd w=0.5u l=70u
XRV16 v16 v15 vss rppd w=0.5u l=70u
XRV15 v15 v14 vss rppd w=0.5u l=70u
XRV14 v14 v13 vss rppd w=0.5u l=70u
XRV13 v13 v12 vss rppd w=0.5u l=70u ; REFTOP check tap, 13/36
XRV12 v12 v11 vss rppd w=0.5u l=70u
XRV11 v11 v10 vss rppd w=0.5u l=70u
XRV10 v10 v9 vss rppd w=0.5u l=70u
XRV9 v9 v8 vss rppd w=0.5u l=70u
XRV8 v8 v7 vss rppd w=0.5u l=70u
XRV7 v7 v6 vss rppd w=0.5u l=70u
XRV6 v6 v5 vss rppd w=0.5u l=70u
XRV5 v5 v4 vss rppd w=0.5u l=70u
XRV4 v4 v3 vss rppd w=0.5u l=70u
XRV3 v3 v2 vss rppd w=0.5u l=70u
XRV2 v2 v1 vss rppd w=0.5u l=70u
XRV1 v1 vss vss rppd w=0.5u l=70u

* AVDD COMPARATOR
* c2 rises once k*AVDD exceeds REFTOP, and al falls.
XMC1 c1 v19 ct vss sg13_hv_nmos w=15u l=6u ; gm/ID 18 at 0.5 uA, 0.74 mV sigma
XMC2 c2 reftop ct vss sg13_hv_nmos w=15u l=6u
XMC3 c1 c1 avdd avdd sg13_hv_pmos w=2.5u l=10u ; gm/ID 5, a quarter of the pair's gm
XMC4 c2 c1 avdd avdd sg13_hv_pmos w=2.5u l=10u
XMC5 al c2 avdd avdd sg13_hv_pmos w=2.5u l=10u ; matches the load
XMC6 al ng vss vss sg13_hv_nmos w=1.2u l=2u ; 0.25 uA
XMC7 ct ng vss vss sg13_hv_nmos w=4.8u l=2u ; 1 uA tail, a fifth of XMN1

* REFTOP CHECK
* q2 rises once REFTOP exceeds 13/36 of AVDD, and rl falls.
XMQ1 q1 reftop qt vss sg13_hv_nmos w=4.8u l=4u ; gm/ID 18 at 0.25 uA, 1.6 mV sigma is ample for a presence check
XMQ2 q2 v13 qt vss sg13_hv_nmos w=4.8u l=4u
XMQ3 q1 q1 avdd avdd sg13_hv_pmos w=1.2u l=10u ; gm/ID 5
XMQ4 q2 q1 avdd avdd sg13_hv_pmos w=1.2u l=10u
XMQ5 rl q2 avdd avdd sg13_hv_pmos w=1.2u l=10u
XMQ6 rl ng vss vss sg13_hv_nmos w=1.2u l=2u ; 0.25 uA
XMQ7 qt ng vss vss sg13_hv_nmos w=2.4u l=2u ; 0.5 uA tail

* REFTOP SLEW CHECK
* A REFTOP still rising faster than about 20 mV/us (21 nA into 1 pF) pulls mv
* down and holds rl high. A 20 us REFTOP ramp passes the static check 4 us
* before it ends, so this check is what holds bias_ok off until it has.
* XMM5 keeps the diode XMM1 at 21 nA, so mo sits at a defined VGS and the
* mirror answers at once; XMM3 carries twice that.
XRM reftop rm vss rppd w=0.5u l=70u ; 36 ns with XCM, keeps the code-change kicks on REFTOP out
XCM rm mo cap_cmim w=25.5u l=25.5u ; 1 pF
XMM1 mo mo vss vss sg13_hv_nmos w=1u l=4u
XMM2 mv mo vss vss sg13_hv_nmos w=1u l=4u
XMM5 mo pg avdd avdd sg13_hv_pmos w=0.5u l=10u ; 21 nA, a 240th of XMP1
XMM3 mv pg avdd avdd sg13_hv_pmos w=1u l=10u ; 42 nA, twice XMM5
XMM4 rl mv avdd avdd sg13_hv_pmos w=1u l=0.5u

* LOW-SUPPLY GUARD
* Below about 1 V the comparators' long PMOS loads cannot outrun their NMOS
* sinks once the core runs, so al reads a good supply. XMK1 is a weaker copy
* of that race: it lifts hg over XMK2's sink only once AVDD is well above the
* window, and lowb holds bias_ok low until then.
XMK1 hg vss avdd avdd sg13_hv_pmos w=0.5u l=20u ; needs about 1 V overdrive at 0.25 uA
XMK2 hg ng vss vss sg13_hv_nmos w=1.2u l=2u ; 0.25 uA, a copy of XMC6
XMK3 lowb hg avdd avdd sg13_hv_pmos w=1u l=0.5u
XMK4 lowb hg vss vss sg13_hv_nmos w=0.5u l=0.5u

* DECISION
* The kick input holds bias_ok low until the core has left the zero state, even at low AVDD.
XMI1 goodb good avdd avdd sg13_hv_pmos w=1u l=0.5u
XMI2 goodb good vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG1 g1 al avdd avdd sg13_hv_pmos w=2u l=0.5u
XMG2 g2 rl g1 avdd sg13_hv_pmos w=2u l=0.5u
XMG3 g3 goodb g2 avdd sg13_hv_pmos w=2u l=0.5u
XMG4 g4 enb g3 avdd sg13_hv_pmos w=2u l=0.5u
XMG5 g5 kick g4 avdd sg13_hv_pmos w=2u l=0.5u
XMG11 ok_a lowb g5 avdd sg13_hv_pmos w=2u l=0.5u
XMG6 ok_a al vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG7 ok_a rl vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG8 ok_a goodb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG9 ok_a enb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG10 ok_a kick vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG12 ok_a lowb vss vss sg13_hv_nmos w=0.5u l=0.5u

* DVDD OUTPUT
XML1 okb_d ok_a dvdd dvdd sg13_hv_pmos w=2u l=0.5u ; hv gate takes the AVDD swing
XML2 okb_d ok_a vss vss sg13_hv_nmos w=0.5u l=0.5u
XML3 bias_ok okb_d dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XML4 bias_ok okb_d vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bias
