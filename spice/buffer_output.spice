* Output buffer: two-stage Miller follower with PMOS input, driving VOUT
.subckt buffer_output inp inn out ibias en enb avdd vss

* BIAS
XMB pb pb avdd avdd sg13_hv_pmos w=6.5u l=1u ng=1 ; 5 uA unit at gm/ID 8
XSB pb enb ibias avdd sg13_hv_pmos w=10u l=1u ng=1
XPU pb en avdd avdd sg13_hv_pmos w=2u l=1u ng=1

* TAIL
* Short units keep the gate area on pb small. With L = 2 um the pb node
* recovered with a 45 ns time constant after each output step. The tail must
* stay under XM6's current divided by 1 + CL/Cc, so that XM5 still conducts
* through a rising slew. At 35 uA it did not: n1 fell to ground, and its
* return through Cc overshot a fast full-scale step by 61 mV at ff_hot.
XMT tail pb avdd avdd sg13_hv_pmos w=32.5u l=1u ng=5 ; 5 units, 25 uA

* INPUT PAIR
* The wells sit at the common source. The load runs at gm/ID 9, so its gate stays
* below the pair's saturation limit with 0.400 V at the input.
XM1 n1 inp tail tail sg13_hv_pmos w=25u l=2u ng=2 ; gm/ID 7 at 12.5 uA, 0.64 mV sigma
XM2 dm inn tail tail sg13_hv_pmos w=25u l=2u ng=2

* MIRROR LOAD
XM3 dm dm vss vss sg13_hv_nmos w=30u l=4u ng=2 ; gm/ID 9, 0.64 mV sigma
XM4 n1 dm vss vss sg13_hv_nmos w=30u l=4u ng=2

* SECOND STAGE
XM5 out n1 vss vss sg13_hv_nmos w=232u l=3u ng=8 ; 60 uA at gm/ID 12, L for A0 at 0.400 V out
XM6 out pb avdd avdd sg13_hv_pmos w=78u l=1u ng=12 ; 12 units, 60 uA for the rising slew

* COMPENSATION
XRZ n1 nz vss rppd w=2u l=32u ; about 4.2 kOhm, lead zero near 25 MHz
XCC nz out cap_cmim w=40u l=40u ; 2.4 pF, slew 25 uA / Cc

* POWER-DOWN
XND dm enb vss vss sg13_hv_nmos w=1u l=1u ng=1
XNO n1 enb vss vss sg13_hv_nmos w=1u l=1u ng=1
XPD out enb vss vss sg13_hv_nmos w=4u l=1u ng=1 ; holds VOUT at vss
.ends buffer_output
