output buffer offset, open-loop gain and supply current, biased from the bias block
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

VDD avdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Xbias en enb reftop ib_even ib_odd ibias bias_ok dvdd avdd 0 bias
VIN inp 0 0.912
XDUT inp inn out ibias en enb avdd 0 buffer_output
CL out 0 2p

* LOOP BREAK
* The inductor closes the follower at DC only, so v(out)/v(inn) at 1 Hz is the
* open-loop gain at the follower's own operating point.
LBRK out inn 1e9
CINJ inj inn 1
VINJ inj 0 dc 0 ac 1

* Newton loses the bias block's low-supply guard at ff, 3.6 V, -40 C unless hg
* starts at AVDD and lowb at 0, where the running block holds them.
.nodeset v(xbias.hg)={vdd} v(xbias.lowb)=0

.control
op
let offset = (v(out) - v(inp))*1e3
let iavdd = -i(vdd)*1e6
echo "offset_mv = $&offset"
echo "iavdd_ua = $&iavdd"

alter vin dc = 0.4
ac dec 1 1 1
let a0_low = db(mag(v(out)/v(inn)))
echo "a0_low_db = $&a0_low"

alter vin dc = 1.424
ac dec 1 1 1
let a0_high = db(mag(v(out)/v(inn)))
echo "a0_high_db = $&a0_high"
.endc
.end
