korladder linearity through the level shifters, DC sweep of all 1024 codes
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/level_shifter.spice

* SUPPLIES AND REFERENCES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Vrefbot refbot_source 0 0.400
Rrefbot refbot_source refbot 20
Crefbot refbot 0 10p

* CODE
* Gray order as in the linearity bench. Each code bit comes at DVDD level
* through 1 kOhm and reaches its tree through the macro's own level shifter.
* The shifters' clear input stands for the DVDD monitor's hold output, low
* with DVDD up, through 1 kOhm.
Vindex index 0 0
Bf0 f0_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 1) - 2 * floor((v(index) + 0.5) / 2)) - (floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4)))
Rf0 f0_source f0_pin 1k
XLf0 f0_pin f0 f0b hold dvdd avdd 0 level_shifter
Bf1 f1_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4)) - (floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8)))
Rf1 f1_source f1_pin 1k
XLf1 f1_pin f1 f1b hold dvdd avdd 0 level_shifter
Bf2 f2_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8)) - (floor((v(index) + 0.5) / 8) - 2 * floor((v(index) + 0.5) / 16)))
Rf2 f2_source f2_pin 1k
XLf2 f2_pin f2 f2b hold dvdd avdd 0 level_shifter
Bf3 f3_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 8) - 2 * floor((v(index) + 0.5) / 16)) - (floor((v(index) + 0.5) / 16) - 2 * floor((v(index) + 0.5) / 32)))
Rf3 f3_source f3_pin 1k
XLf3 f3_pin f3 f3b hold dvdd avdd 0 level_shifter
Bf4 f4_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 16) - 2 * floor((v(index) + 0.5) / 32)) - (floor((v(index) + 0.5) / 32) - 2 * floor((v(index) + 0.5) / 64)))
Rf4 f4_source f4_pin 1k
XLf4 f4_pin f4 f4b hold dvdd avdd 0 level_shifter
Bc0 c0_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 32) - 2 * floor((v(index) + 0.5) / 64)) - (floor((v(index) + 0.5) / 64) - 2 * floor((v(index) + 0.5) / 128)))
Rc0 c0_source c0_pin 1k
XLc0 c0_pin c0 c0b hold dvdd avdd 0 level_shifter
Bc1 c1_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 64) - 2 * floor((v(index) + 0.5) / 128)) - (floor((v(index) + 0.5) / 128) - 2 * floor((v(index) + 0.5) / 256)))
Rc1 c1_source c1_pin 1k
XLc1 c1_pin c1 c1b hold dvdd avdd 0 level_shifter
Bc2 c2_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 128) - 2 * floor((v(index) + 0.5) / 256)) - (floor((v(index) + 0.5) / 256) - 2 * floor((v(index) + 0.5) / 512)))
Rc2 c2_source c2_pin 1k
XLc2 c2_pin c2 c2b hold dvdd avdd 0 level_shifter
Bc3 c3_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 256) - 2 * floor((v(index) + 0.5) / 512)) - (floor((v(index) + 0.5) / 512) - 2 * floor((v(index) + 0.5) / 1024)))
Rc3 c3_source c3_pin 1k
XLc3 c3_pin c3 c3b hold dvdd avdd 0 level_shifter
Bc4 c4_source 0 V = {dvdd} * abs((floor((v(index) + 0.5) / 512) - 2 * floor((v(index) + 0.5) / 1024)) - (floor((v(index) + 0.5) / 1024) - 2 * floor((v(index) + 0.5) / 2048)))
Rc4 c4_source c4_pin 1k
XLc4 c4_pin c4 c4b hold dvdd avdd 0 level_shifter
Vhold hold_source 0 0
Rhold hold_source hold 1k
Ven_source en_source 0 {vdd}
Venb_source enb_source 0 0
Ren en_source en 100
Renb enb_source enb 100

* DAC
Xdac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b en enb en enb en enb bias_ok reftop refbot vout avdd dvdd 0 dac_core
Cload vout 0 2p
Cbias_ok bias_ok 0 5f

* Newton stops once an update is within reltol of the node voltage, 1 mV at
* 1 V with the default, which is a whole LSB; the sweep needs far tighter.
* Every step flips one shifter's latch, which takes Newton about a hundred
* iterations; with the default limit of 50 each step fell back to gmin
* stepping. KLU and the shunt are those of the linearity bench.
.options reltol=1e-6 vntol=1e-8 abstol=1e-13 itl2=300 klu rshunt=1e15

* Newton finds no operating point at fs, -40 C with the extracted core
* unless the bias core and the followers start near their code-0 solution,
* nor in some mismatch samples unless the bias guard starts where it runs.
* The shifters start at code 0 (b and z low, a, x and y at AVDD); without it
* Newton finds no operating point at ss_cold.
.nodeset v(xlf0.a)={vdd} v(xlf0.b)=0 v(xlf0.x)={vdd} v(xlf0.y)={vdd} v(xlf0.z)=0 v(f0)=0 v(f0b)={vdd}
.nodeset v(xlf1.a)={vdd} v(xlf1.b)=0 v(xlf1.x)={vdd} v(xlf1.y)={vdd} v(xlf1.z)=0 v(f1)=0 v(f1b)={vdd}
.nodeset v(xlf2.a)={vdd} v(xlf2.b)=0 v(xlf2.x)={vdd} v(xlf2.y)={vdd} v(xlf2.z)=0 v(f2)=0 v(f2b)={vdd}
.nodeset v(xlf3.a)={vdd} v(xlf3.b)=0 v(xlf3.x)={vdd} v(xlf3.y)={vdd} v(xlf3.z)=0 v(f3)=0 v(f3b)={vdd}
.nodeset v(xlf4.a)={vdd} v(xlf4.b)=0 v(xlf4.x)={vdd} v(xlf4.y)={vdd} v(xlf4.z)=0 v(f4)=0 v(f4b)={vdd}
.nodeset v(xlc0.a)={vdd} v(xlc0.b)=0 v(xlc0.x)={vdd} v(xlc0.y)={vdd} v(xlc0.z)=0 v(c0)=0 v(c0b)={vdd}
.nodeset v(xlc1.a)={vdd} v(xlc1.b)=0 v(xlc1.x)={vdd} v(xlc1.y)={vdd} v(xlc1.z)=0 v(c1)=0 v(c1b)={vdd}
.nodeset v(xlc2.a)={vdd} v(xlc2.b)=0 v(xlc2.x)={vdd} v(xlc2.y)={vdd} v(xlc2.z)=0 v(c2)=0 v(c2b)={vdd}
.nodeset v(xlc3.a)={vdd} v(xlc3.b)=0 v(xlc3.x)={vdd} v(xlc3.y)={vdd} v(xlc3.z)=0 v(c3)=0 v(c3b)={vdd}
.nodeset v(xlc4.a)={vdd} v(xlc4.b)=0 v(xlc4.x)={vdd} v(xlc4.y)={vdd} v(xlc4.z)=0 v(c4)=0 v(c4b)={vdd}
.nodeset v(xdac.xbias.ng)=0.67 v(xdac.xbias.rs)=0.052 v(xdac.xbias.hg)={vdd} v(xdac.xbias.lowb)=0 v(xdac.n0)=0.402 v(xdac.n32)=0.434 v(vout)=0.402

.control
save v(vout)
dc vindex 0 1023 1
wrdata linearity.dat v(vout)
.endc
.end
