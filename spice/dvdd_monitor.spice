* DVDD-present monitor in the AVDD domain
.subckt dvdd_monitor dvdd hold dvdd_ok avdd vss

* SENSE NODE
* DVDD pulls the sense node low through XNS. While DVDD is absent nothing but
* leakage and the power-up coupling of XC holds it high, so the positive
* feedback of XPF keeps it there without a static current. XPT is an off
* PMOS whose leakage outweighs that of XNS and lets the node drift up when
* DVDD collapses with AVDD up.
XNS sense dvdd vss vss sg13_hv_nmos w=2u l=1u        ; beats XPF once DVDD passes about 0.6 V
XPF sense senseb avdd avdd sg13_hv_pmos w=0.3u l=10u  ; feedback, about 0.5 uA while on
XPT sense avdd avdd avdd sg13_hv_pmos w=20u l=0.45u   ; leakage pull-up, ten times the width of XNS
XC avdd sense cap_cmim w=7u l=7u                     ; sense follows AVDD at power-up

* AVDD INVERTERS
XP1 senseb sense avdd avdd sg13_hv_pmos w=0.5u l=1u
XN1 senseb sense vss vss sg13_hv_nmos w=0.5u l=1u
XP2 hold senseb avdd avdd sg13_hv_pmos w=0.5u l=0.45u
XN2 hold senseb vss vss sg13_hv_nmos w=0.5u l=0.45u

* DVDD OUTPUT
* dvdd_ok follows senseb, so it reads low while AVDD is absent too.
XP3 okb senseb dvdd dvdd sg13_hv_pmos w=1u l=0.45u
XN3 okb senseb vss vss sg13_hv_nmos w=0.5u l=0.45u
XP4 dvdd_ok okb dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XN4 dvdd_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dvdd_monitor
