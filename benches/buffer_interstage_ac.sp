interstage buffer loop gain, ideal source and 3.2 kOhm source, biased from the bias block
.options method=gear reltol=1e-5

VDD avdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Xbias en enb reftop ibias ib_odd ib_out bias_ok dvdd avdd 0 bias

* IDEAL SOURCE
VIN1 inp1 0 0.912
XDUT1 inp1 inn1 out1 ibias en enb avdd 0 buffer_interstage
RL1 out1 ret 32k
CL1 out1 0 1.5p
LBRK1 out1 inn1 1e9
CINJ1 inj1 inn1 1
VINJ1 inj1 0 dc 0 ac 1

* 3.2 KOHM SOURCE
* Coarse string Thevenin at ss_cold plus the tree, built from the kit's rppd.
Xbias2 en enb reftop ibias2 ib_odd2 ib_out2 bias_ok2 dvdd avdd 0 bias
VIN2 src2 0 0.912
XRS src2 inp2 0 rppd w=2u l=23.6u
XDUT2 inp2 inn2 out2 ibias2 en enb avdd 0 buffer_interstage
RL2 out2 ret 32k
CL2 out2 0 1.5p
LBRK2 out2 inn2 1e9
CINJ2 inj2 inn2 1
VINJ2 inj2 0 dc 0 ac 1

VRET ret 0 0.880

.control
op
let rsrc = (v(src2) - v(inp2))
ac dec 50 1k 1g
let t1 = -v(out1)/v(inn1)
let t2 = -v(out2)/v(inn2)
let mag1 = db(t1)
let mag2 = db(t2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
meas ac ugf1 when mag1=0 fall=1
meas ac ugf2 when mag2=0 fall=1
meas ac phase1 find ph1 at=ugf1
meas ac phase2 find ph2 at=ugf2
let gbw = ugf1/1e6
let gbw_src = ugf2/1e6
let pm = 180 + phase1
let pm_src = 180 + phase2
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pm"
echo "gbw_src_mhz = $&gbw_src"
echo "pm_src_deg = $&pm_src"
.endc
.end
