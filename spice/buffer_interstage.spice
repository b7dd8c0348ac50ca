* Interstage buffer: two-stage Miller follower with PMOS input
.subckt buffer_interstage inp inn out ibias en enb avdd vss

* BIAS
XMB pb pb avdd avdd sg13_hv_pmos w=28u l=4u ng=2 ; 5 uA diode at gm/ID 8
XSB pb enb ibias avdd sg13_hv_pmos w=10u l=1u ng=1
XPU pb en avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMC vcn pb avdd avdd sg13_hv_pmos w=28u l=4u ng=2 ; 1 unit, 5 uA
XCB vcn vcn vss vss sg13_hv_nmos w=2.5u l=10u ng=1 ; about 0.4 V across the load

* TAIL
XMT tail pb avdd avdd sg13_hv_pmos w=448u l=4u ng=16 ; 16 units, 80 uA

* INPUT PAIR
* Each side is eight parallel instances so that the kit's per-instance dL draw
* averages as it would over a common-centroid array. The wells go to avdd, and the
* body effect lifts the pair's source by about 0.8 V, which keeps the pair
* saturated above the load's gate at 0.400 V input.
XM1a n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5 ; 8 x 125 um: W*L 2000 um2
XM1b n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM1c n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM1d n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM1e n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM1f n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM1g n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM1h n1 inp tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2a dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2b dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2c dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2d dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2e dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2f dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2g dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5
XM2h dm inn tail avdd sg13_hv_pmos w=125u l=2u ng=5

* MIRROR LOAD
* Wide-swing cascode: the bare load lost about 10 dB of A0 at ff_hot. n1 sits
* at the driver's VGS, which must hold both the load's and the cascode's VDSAT
* at ff_hot with the bias block's 8 uA.
XM3 sm dm vss vss sg13_hv_nmos w=32u l=10u ng=2 ; gm/ID 4, W*L 320 um2
XM4 s1 dm vss vss sg13_hv_nmos w=32u l=10u ng=2
XM3C dm vcn sm vss sg13_hv_nmos w=88u l=1u ng=4 ; gm/ID 15, VDSAT 0.19 V at ff_hot
XM4C n1 vcn s1 vss sg13_hv_nmos w=88u l=1u ng=4

* SECOND STAGE
XM5 out n1 vss vss sg13_hv_nmos w=48u l=2u ng=4 ; gm/ID 7, 80 uA, lifts n1 to 0.85 V at ff_hot

* PULL-UP
* XM7 copies the diode-side current of the load, so XM9 carries twice its
* quiescent current in a rising slew and none in a falling one. At wake-up it
* stays off until the first stage conducts, and it turns off whenever out
* rises well above inp.
XM7 g7 dm vss vss sg13_hv_nmos w=8u l=10u ng=1 ; quarter of the load, 10 uA
XM8 g7 g7 avdd avdd sg13_hv_pmos w=56u l=4u ng=4
XM9 out g7 avdd avdd sg13_hv_pmos w=448u l=4u ng=16 ; 80 uA
XP9 g7 en avdd avdd sg13_hv_pmos w=2u l=1u ng=1

* COMPENSATION
* Cc returns to the cascode source s1 instead of n1. n1 then carries no Miller
* charge and swings quickly at both ends of a slew, and no nulling resistor is
* needed.
XCC s1 out cap_cmim w=120u l=120u

* POWER-DOWN PARKING
* out is held at its input and s1 at vss, so Cc keeps close to its operating
* charge. A floating s1 follows out up, and at wake-up XM4 then pulled it down
* and dragged out to vss through Cc.
XND dm enb vss vss sg13_hv_nmos w=1u l=1u ng=1
XNO n1 enb vss vss sg13_hv_nmos w=1u l=1u ng=1
XNC vcn enb vss vss sg13_hv_nmos w=1u l=1u ng=1
XNS s1 enb vss vss sg13_hv_nmos w=1u l=1u ng=1
XNP out enb inp vss sg13_hv_nmos w=2u l=1u ng=1
.ends buffer_interstage
