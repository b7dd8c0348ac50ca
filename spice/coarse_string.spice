* placeholder, replaced by the coarse string
.subckt coarse_string t0 t32 vss
XR1 t32 t0 vss rppd w=2u l=4u
.ends coarse_string
