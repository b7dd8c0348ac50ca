bias start-up from a supply ramp and from enable

* SUPPLY RAMP WITH EN HIGH
VA1 avdd1 0 pwl(0 0 10u {vdd})
VD1 dvdd1 0 {dvdd}
VEB1 enb1 0 0
VL1 avddl1 avdd1 0
XL11 ie1 ie1 avdd1 avdd1 sg13_hv_pmos w=4u l=4u
XL12 io1 io1 avdd1 avdd1 sg13_hv_pmos w=4u l=4u
XL13 iu1 iu1 avddl1 avddl1 sg13_hv_pmos w=4u l=4u
XB1 avdd1 enb1 ie1 io1 iu1 ok1 dvdd1 avdd1 0 bias
C1 ok1 0 5f

* ENABLE WITH AVDD UP
VA2 avdd2 0 {vdd}
VD2 dvdd2 0 {dvdd}
VE2 ens 0 pwl(0 0 10u 0 10.001u {vdd})
VEB2 enbs 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
RE2 ens en2 1k
REB2 enbs enb2 1k
VM2 avddm2 0 {vdd}
VL2 avddl2 avddm2 0
XL21 ie2 ie2 avddm2 avddm2 sg13_hv_pmos w=4u l=4u
XL22 io2 io2 avddm2 avddm2 sg13_hv_pmos w=4u l=4u
XL23 iu2 iu2 avddl2 avddl2 sg13_hv_pmos w=4u l=4u
XB2 en2 enb2 ie2 io2 iu2 ok2 dvdd2 avdd2 0 bias
C2 ok2 0 5f

.options method=gear reltol=1e-4
.tran 1n 25u 0 2n
.save i(VL1) i(VL2) i(VA2) i(VM2) v(ok1) v(ok2) v(avdd1) v(dvdd1)

.control
run

* power-down current before the enable edge
meas tran ipd avg i(VA2) from=5u to=10u
meas tran ipdout avg i(VM2) from=5u to=10u
let pd_bias_na = -ipd*1e9
let pd_out_na = -ipdout*1e9

* settling, measured on the ib_out load
meas tran ifin1 avg i(VL1) from=23u to=25u
meas tran ifin2 avg i(VL2) from=23u to=25u
let err1 = abs(i(VL1) - ifin1)/abs(ifin1)
let err2 = abs(i(VL2) - ifin2)/abs(ifin2)
meas tran tset1 when err1=0.02 cross=last
meas tran tset2 when err2=0.02 cross=last
let ramp_ns = (max(tset1, 10u) - 10u)*1e9
let enable_ns = (max(tset2, 10u) - 10u)*1e9
let start_ns = max(ramp_ns, enable_ns)

* bias_ok
meas tran dvdd_v find v(dvdd1) at=1u
let half = dvdd_v/2
meas tran tok1 when v(ok1)=half rise=1
meas tran tok2 when v(ok2)=half rise=1
meas tran bias_ok_avdd_v find v(avdd1) when v(ok1)=half rise=1
let bias_ok_ns = (tok2 - 10u)*1e9
let iout_ua = -ifin2*1e6

echo "start_ns = $&start_ns"
echo "ramp_ns = $&ramp_ns"
echo "enable_ns = $&enable_ns"
echo "bias_ok_ns = $&bias_ok_ns"
echo "bias_ok_avdd_v = $&bias_ok_avdd_v"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_out_na = $&pd_out_na"
echo "iout_ua = $&iout_ua"
.endc
.end
