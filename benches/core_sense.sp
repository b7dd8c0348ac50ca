fine_core sense points, n0 and n32 against their inputs at six codes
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

* CODE AT AVDD LEVEL
* Each bit and its complement through 100 Ohm, set from the parameter code.
.param code = 16
Vc0 c0_source 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vc1 c1_source 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
Vc2 c2_source 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
Vc3 c3_source 0 {vdd * (floor(code / 256) - 2 * floor(code / 512))}
Vc4 c4_source 0 {vdd * (floor(code / 512) - 2 * floor(code / 1024))}
Vf0 f0_source 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vf1 f1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vf2 f2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vf3 f3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vf4 f4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Bc0b c0b_source 0 V = {vdd} - v(c0_source)
Bc1b c1b_source 0 V = {vdd} - v(c1_source)
Bc2b c2b_source 0 V = {vdd} - v(c2_source)
Bc3b c3b_source 0 V = {vdd} - v(c3_source)
Bc4b c4b_source 0 V = {vdd} - v(c4_source)
Bf0b f0b_source 0 V = {vdd} - v(f0_source)
Bf1b f1b_source 0 V = {vdd} - v(f1_source)
Bf2b f2b_source 0 V = {vdd} - v(f2_source)
Bf3b f3b_source 0 V = {vdd} - v(f3_source)
Bf4b f4b_source 0 V = {vdd} - v(f4_source)
Rc0 c0_source c0 100
Rc1 c1_source c1 100
Rc2 c2_source c2 100
Rc3 c3_source c3 100
Rc4 c4_source c4 100
Rf0 f0_source f0 100
Rf1 f1_source f1 100
Rf2 f2_source f2 100
Rf3 f3_source f3 100
Rf4 f4_source f4 100
Rc0b c0b_source c0b 100
Rc1b c1b_source c1b 100
Rc2b c2b_source c2b 100
Rc3b c3b_source c3b 100
Rc4b c4b_source c4b 100
Rf0b f0b_source f0b 100
Rf1b f1b_source f1b 100
Rf2b f2b_source f2b 100
Rf3b f3b_source f3b 100
Rf4b f4b_source f4b 100
Ven_source en_source 0 {vdd}
Venb_source enb_source 0 0
Ren en_source en 100
Renb enb_source enb 100

* DAC
Xdac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b en enb en enb en enb bias_ok reftop refbot vout avdd dvdd 0 dac_core
Cload vout 0 2p
Cbias_ok bias_ok 0 5f

.options reltol=1e-6 vntol=1e-8 abstol=1e-13
.nodeset v(xdac.xbias.ng)=0.67 v(xdac.xbias.rs)=0.052 v(xdac.xbias.hg)={vdd} v(xdac.xbias.lowb)=0 v(xdac.n0)=0.402 v(xdac.n32)=0.434 v(vout)=0.402

* Codes in even and odd coarse segments at both ends and mid-scale; the
* string current between n0 and n32 changes sign from one to the next.
.control
save v(xdac.n0) v(xdac.n32) v(xdac.ineven) v(xdac.inodd)
let worst = 0
foreach point 16 48 496 528 976 1008
  alterparam code = $point
  reset
  op
  let even_mv = 1e3 * (v(xdac.n0) - v(xdac.ineven))
  let odd_mv = 1e3 * (v(xdac.n32) - v(xdac.inodd))
  echo "n0_error_mv_$point = $&even_mv"
  echo "n32_error_mv_$point = $&odd_mv"
  let worst = max(worst, max(abs(even_mv), abs(odd_mv)))
end
echo "sense_error_max_mv = $&worst"
.endc
.end
