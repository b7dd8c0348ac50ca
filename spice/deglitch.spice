* Deglitch hold: output switch and hold capacitor in front of the output buffer
.subckt deglitch in held track trackb avdd vss

* SWITCH
* Closed (track high, trackb low) in every state but the hold window of a
* code change, so it carries no current in a static output.
XN in track held vss sg13_hv_nmos w=1u l=0.45u       ; charge set by width; under 2 kOhm with XP from 0.400 to 1.424 V
XP in trackb held avdd sg13_hv_pmos w=1u l=0.45u

* DUMMIES
* Drain and source shorted, driven by the opposite phase, they take back the
* channel charge that the switch gives each side as it opens. Half size is
* right once the shifter's true and complement edges are matched.
XNDH held trackb held vss sg13_hv_nmos w=0.5u l=0.45u
XPDH held track held avdd sg13_hv_pmos w=0.5u l=0.45u
XNDI in trackb in vss sg13_hv_nmos w=0.5u l=0.45u
XPDI in track in avdd sg13_hv_pmos w=0.5u l=0.45u

* HOLD CAPACITOR
XCH held vss cap_cmim w=36u l=36u                    ; about 2 pF, droops under 10 uV in a hold at 125 C
.ends deglitch
