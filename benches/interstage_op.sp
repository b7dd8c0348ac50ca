interstage buffer operating point at both ends of the input range
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

VDD avdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
IB ibias 0 5u
VIN inp 0 0.4
XDUT inp out out ibias en enb avdd 0 buffer_interstage
RL out ret 32k
VRET ret 0 0.368
CL out 0 1.5p

.control
op
echo "tail_lo = $&v(xdut.tail)"
echo "dm_lo = $&v(xdut.dm)"
echo "n1_lo = $&v(xdut.n1)"
echo "pb_lo = $&v(xdut.pb)"
echo "vcn_lo = $&v(xdut.vcn)"
echo "s1_lo = $&v(xdut.s1)"
let idd = -i(vdd)*1e6
echo "idd_lo_ua = $&idd"
let vsd1 = v(xdut.tail) - v(xdut.n1)
echo "vsd_pair_lo = $&vsd1"
alter vin dc = 1.424
alter vret dc = 1.392
op
echo "tail_hi = $&v(xdut.tail)"
echo "dm_hi = $&v(xdut.dm)"
echo "n1_hi = $&v(xdut.n1)"
let vsdt = v(avdd) - v(xdut.tail)
echo "vsd_tail_hi = $&vsdt"
let idd = -i(vdd)*1e6
echo "idd_hi_ua = $&idd"
.endc
.end
