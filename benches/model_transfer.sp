korladder model DC transfer over every code
.include $RUN/model.card

* CODE BITS
* The swept code is rounded before each bit is taken, since a DC sweep's
* steps accumulate rounding.
Vcode code 0 0
B0 d0 0 v = {dvdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
B1 d1 0 v = {dvdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
B2 d2 0 v = {dvdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
B3 d3 0 v = {dvdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
B4 d4 0 v = {dvdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
B5 d5 0 v = {dvdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
B6 d6 0 v = {dvdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
B7 d7 0 v = {dvdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
B8 d8 0 v = {dvdd}*(floor((v(code)+0.5)/256) - 2*floor((v(code)+0.5)/512))
B9 d9 0 v = {dvdd}*(floor((v(code)+0.5)/512) - 2*floor((v(code)+0.5)/1024))
Vtrack track 0 {dvdd}
Nkorladder d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 track vout korladder_model

* Newton stops within reltol of the last code's answer unless the
* tolerances are far below 1 LSB.
.options reltol=1e-7 vntol=1e-10 abstol=1e-18
.control
pre_osdi $ROOT/build/model/korladder.osdi
dc vcode 0 1023 1
wrdata model_transfer.dat v(vout)
.endc
.end
