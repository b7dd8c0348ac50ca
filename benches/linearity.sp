korladder linearity, DC sweep of all 1024 codes
.include $ROOT/spice/fine_core.spice
.include $ROOT/spice/dac_core.spice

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
* The sweep runs through the codes in Gray order, so that one bit changes
* from each point to the next; this halves the Newton iterations of the
* sweep. The bench stands in for the level shifters and drives every tree
* line at AVDD level, since a DC sweep through the shifters' latches takes
* twice as long again and they play no part in a static output.
Vindex index 0 0
Bf0 f0_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 1) - 2 * floor((v(index) + 0.5) / 2)) - (floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4)))
Bf0b f0b_source 0 V = {vdd} - v(f0_source)
Rf0 f0_source f0 100
Rf0b f0b_source f0b 100
Bf1 f1_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4)) - (floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8)))
Bf1b f1b_source 0 V = {vdd} - v(f1_source)
Rf1 f1_source f1 100
Rf1b f1b_source f1b 100
Bf2 f2_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8)) - (floor((v(index) + 0.5) / 8) - 2 * floor((v(index) + 0.5) / 16)))
Bf2b f2b_source 0 V = {vdd} - v(f2_source)
Rf2 f2_source f2 100
Rf2b f2b_source f2b 100
Bf3 f3_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 8) - 2 * floor((v(index) + 0.5) / 16)) - (floor((v(index) + 0.5) / 16) - 2 * floor((v(index) + 0.5) / 32)))
Bf3b f3b_source 0 V = {vdd} - v(f3_source)
Rf3 f3_source f3 100
Rf3b f3b_source f3b 100
Bf4 f4_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 16) - 2 * floor((v(index) + 0.5) / 32)) - (floor((v(index) + 0.5) / 32) - 2 * floor((v(index) + 0.5) / 64)))
Bf4b f4b_source 0 V = {vdd} - v(f4_source)
Rf4 f4_source f4 100
Rf4b f4b_source f4b 100
Bc0 c0_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 32) - 2 * floor((v(index) + 0.5) / 64)) - (floor((v(index) + 0.5) / 64) - 2 * floor((v(index) + 0.5) / 128)))
Bc0b c0b_source 0 V = {vdd} - v(c0_source)
Rc0 c0_source c0 100
Rc0b c0b_source c0b 100
Bc1 c1_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 64) - 2 * floor((v(index) + 0.5) / 128)) - (floor((v(index) + 0.5) / 128) - 2 * floor((v(index) + 0.5) / 256)))
Bc1b c1b_source 0 V = {vdd} - v(c1_source)
Rc1 c1_source c1 100
Rc1b c1b_source c1b 100
Bc2 c2_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 128) - 2 * floor((v(index) + 0.5) / 256)) - (floor((v(index) + 0.5) / 256) - 2 * floor((v(index) + 0.5) / 512)))
Bc2b c2b_source 0 V = {vdd} - v(c2_source)
Rc2 c2_source c2 100
Rc2b c2b_source c2b 100
Bc3 c3_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 256) - 2 * floor((v(index) + 0.5) / 512)) - (floor((v(index) + 0.5) / 512) - 2 * floor((v(index) + 0.5) / 1024)))
Bc3b c3b_source 0 V = {vdd} - v(c3_source)
Rc3 c3_source c3 100
Rc3b c3b_source c3b 100
Bc4 c4_source 0 V = {vdd} * abs((floor((v(index) + 0.5) / 512) - 2 * floor((v(index) + 0.5) / 1024)) - (floor((v(index) + 0.5) / 1024) - 2 * floor((v(index) + 0.5) / 2048)))
Bc4b c4b_source 0 V = {vdd} - v(c4_source)
Rc4 c4_source c4 100
Rc4b c4b_source c4b 100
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
.options reltol=1e-6 vntol=1e-8 abstol=1e-13

* KLU factors the matrix up to eight times faster than Sparse, whose pivot
* order fills in badly at ss_cold. Alone it stops within the first codes on
* a singular matrix; a 1e15 Ohm shunt on every node cures that and moves no
* code's output by more than 0.01 uV (ss_cold, sample 1).
.options klu rshunt=1e15

* Newton finds no operating point at fs, -40 C with the extracted core
* unless the bias core and the followers start near their code-0 solution,
* nor in some mismatch samples unless the bias guard starts where it runs.
.nodeset v(xdac.xbias.ng)=0.67 v(xdac.xbias.rs)=0.052 v(xdac.xbias.hg)={vdd} v(xdac.xbias.lowb)=0 v(xdac.n0)=0.402 v(xdac.n32)=0.434 v(vout)=0.402

.control
save v(vout)
dc vindex 0 1023 1
wrdata linearity.dat v(vout)
.endc
.end
