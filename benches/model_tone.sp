korladder model output for a sine code, 1 MS/s
* $RUN/tone_code.sp holds the ten bit sources d0 to d9, written from the code
* sequence with 1 ns edges at each microsecond. The output is kept on a 1 us
* grid, so each point is the end of an update period.
.include $RUN/model.card
.include $RUN/tone_code.sp
Vtrack track 0 {dvdd}
Nkorladder d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 track vout korladder_model

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
pre_osdi $ROOT/build/model/korladder.osdi
tran 1u $STOP 0 10n
linearize v(vout)
wrdata model_tone.dat v(vout)
.endc
.end
