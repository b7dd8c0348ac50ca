interstage buffer offset and open-loop gain, biased from the bias block
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* SUPPLY AND BIAS
VDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
VEN en 0 {vdd}
VENB enb 0 0
Xbias en enb reftop ibias ib_spare ib_out bias_ok dvdd avdd 0 bias
XLspare ib_spare ib_spare avdd avdd sg13_hv_pmos w=28u l=4u ng=2
XLout ib_out ib_out avdd avdd sg13_hv_pmos w=28u l=4u ng=2

* FOLLOWER
VIN inp 0 0.912
XDUT inp inn out ibias en enb avdd 0 buffer_interstage
RL out ret 32k
VRET ret 0 0.880
CL out 0 1.5p

* LOOP BREAK
* The inductor closes the follower at DC only, and the capacitor injects the test
* signal at inn, so v(out)/v(inn) at 1 Hz is the open-loop gain at the follower's
* own operating point.
LBRK out inn 1e9
CINJ inj inn 1
VINJ inj 0 dc 0 ac 1

* Newton loses the bias core at fs, -40 C unless it starts near the
* running state, and the bias block's low-supply guard at ff, 3.6 V, -40 C
* unless hg starts at AVDD and lowb at 0, where the running block holds them.
.nodeset v(xbias.ng)=0.67 v(xbias.rs)=0.052 v(xbias.hg)={vdd} v(xbias.lowb)=0

.control
op
let offset = (v(out) - v(inp))*1e3
echo "offset_mv = $&offset"

alter vin dc = 0.4
alter vret dc = 0.368
ac dec 1 1 1
let a0_low = db(mag(v(out)/v(inn)))
echo "a0_low_db = $&a0_low"

alter vin dc = 1.424
alter vret dc = 1.392
ac dec 1 1 1
let a0_high = db(mag(v(out)/v(inn)))
echo "a0_high_db = $&a0_high"
.endc
.end
