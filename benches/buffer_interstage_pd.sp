interstage buffer current with en low, biased from the bias block
.options method=gear reltol=1e-4

VDD avdd 0 {vdd}
VEN en 0 0
VENB enb 0 {vdd}
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Xbias en enb reftop ibias ib_odd ib_out bias_ok dvdd avdd 0 bias
VIN inp 0 1.424
XDUT inp out out ibias en enb avdd 0 buffer_interstage
RL out ret 32k
VRET ret 0 1.392
CL out 0 1.5p

.control
tran 10n 5u
meas tran ipd avg i(vdd) from=4u to=5u
let pd_na = -ipd*1e9
echo "pd_current_na = $&pd_na"
.endc
.end
