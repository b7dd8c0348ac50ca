output buffer power-down, output level and leakage, biased from the bias block
.options method=gear reltol=1e-4

* The buffer runs at full scale until 1 us, when enable falls and the bias
* block's sink stops with it.
VDD avdd 0 {vdd}
VEN en 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
VENB enb 0 pwl(0 0 1u 0 1.01u {vdd})
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Xbias en enb reftop ib_even ib_odd ibias bias_ok dvdd avdd 0 bias
VIN inp 0 1.424
XDUT inp out out ibias en enb avdd 0 buffer_output
CL out 0 2p

.control
save out i(vdd)
tran 10n 6u
meas tran vout_end find v(out) at=6u
meas tran ipd avg i(vdd) from=5u to=6u
let vout_mv = abs(vout_end)*1e3
let pd_na = -ipd*1e9
echo "vout_pd_mv = $&vout_mv"
echo "pd_current_na = $&pd_na"
.endc
.end
