korladder model full-scale settling, code 0 to 1023 and back
* The code steps as in the settle bench: every bit rises at 4 us and falls
* at 7 us with 1 ns edges. $TRACK is the complement of the settle bench's
* trackb strobe: the model's switch tracks while it is high.
.include $RUN/model.card
Vcode code 0 pwl(0 0 4u 0 4.001u {dvdd} 7u {dvdd} 7.001u 0)
Vtrack track 0 $TRACK
Nkorladder code code code code code code code code code code track vout korladder_model

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
pre_osdi $ROOT/build/model/korladder.osdi
tran 1n 10u 0 2n
linearize v(vout)
wrdata model_step.dat v(vout)
.endc
.end
