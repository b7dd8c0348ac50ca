korladder model small code steps, 511/512 and 31/32 both ways
* The codes of the transistor deck of these steps, at DVDD level. $TRACK is
* the complement of that deck's trackb strobe: the model's switch tracks
* while it is high.
.include $RUN/model.card
Vlow low 0 pwl(0 {dvdd} 4u {dvdd} 4.001u 0 5u 0 5.001u {dvdd} 7u {dvdd} 7.001u 0 8u 0 8.001u {dvdd})
Vbit5 bit5 0 pwl(0 {dvdd} 4u {dvdd} 4.001u 0 5u 0 5.001u {dvdd} 6u {dvdd} 6.001u 0 7u 0 7.001u {dvdd} 8u {dvdd} 8.001u 0)
Vmid mid 0 pwl(0 {dvdd} 4u {dvdd} 4.001u 0 5u 0 5.001u {dvdd} 6u {dvdd} 6.001u 0)
Vbit9 bit9 0 pwl(0 0 4u 0 4.001u {dvdd} 5u {dvdd} 5.001u 0)
Vtrack track 0 $TRACK
Nkorladder low low low low low bit5 mid mid mid bit9 track vout korladder_model

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
pre_osdi $ROOT/build/model/korladder.osdi
tran 1n 9u 0 2n
linearize v(vout)
wrdata model_steps.dat v(vout)
.endc
.end
