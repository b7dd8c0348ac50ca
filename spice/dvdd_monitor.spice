* DVDD-present monitor in the AVDD domain
.subckt dvdd_monitor dvdd hold dvdd_ok avdd vss

* SENSE LATCH
* DVDD pulls sense low through XNS against the weak feedback device XPF,
* which sets the trip point. Either state draws leakage only.
XNS sense dvdd vss vss sg13_hv_nmos w=4u l=1u        ; trips at 0.55 to 0.81 V of DVDD over corners
XPF sense senseb avdd avdd sg13_hv_pmos w=0.3u l=10u  ; about 0.7 uA while on
XC avdd sense cap_cmim w=4u l=4u                     ; sense follows AVDD at power-up

* COLLAPSE PULL-UP
* While DVDD falls, the charging current of XCK flows through the diode XPD
* and XPK returns ten times that charge to sense. The charge does not depend
* on how fast DVDD falls, and at rest the mirror carries only leakage.
XCK kick dvdd cap_cmim w=6u l=6u
XPD kick kick avdd avdd sg13_hv_pmos w=1u l=1u
XPK sense kick avdd avdd sg13_hv_pmos w=10u l=1u

* AVDD INVERTERS
XP1 senseb sense avdd avdd sg13_hv_pmos w=0.5u l=1u
XN1 senseb sense vss vss sg13_hv_nmos w=0.5u l=1u
XP2 hold senseb avdd avdd sg13_hv_pmos w=0.5u l=1u
XN2 hold senseb vss vss sg13_hv_nmos w=0.5u l=1u

* DVDD OUTPUT
* dvdd_ok follows senseb, so it reads low while AVDD is absent too.
XP3 okb senseb dvdd dvdd sg13_hv_pmos w=1u l=0.45u
XN3 okb senseb vss vss sg13_hv_nmos w=0.5u l=0.45u
XP4 dvdd_ok okb dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XN4 dvdd_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dvdd_monitor
