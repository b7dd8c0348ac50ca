bias start-up from a supply ramp and from enable, with the buffers' bias inputs as its load
* One copy of the bias block with its three buffers, the enable shifters, the
* DVDD monitor and the sequencer (one d_cosim instance a run). AVDD ramps from
* 0 over 10 us with EN high (supply case); EN falls at 20 us and rises again
* at 30 us with AVDD up (enable case). The buffers wake on buf_en from the
* sequencer, eight cycles after bias_ok, so the bias core starts into the
* off buffers' switches and then takes their bias diodes and tail gates. Each
* buffer has its own AVDD meter.

* SHARED SOURCES
Vdvdd dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Vclk clk_source 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
Rclk clk_source clk_pin 1k
Rzero 0 zero_pin 1k
Veven_source even_source 0 0.912
Reven even_source ineven 2.2k
Vodd_source odd_source 0 0.944
Rodd odd_source inodd 2.2k

.model to_logic adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)
.model to_dvdd dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=100p
azero [zero_pin] [zero] to_logic
aclk [clk_pin] [clk] to_logic

Vmeter_even avdd avdd_even 0
Vmeter_odd avdd avdd_odd 0
Vmeter_out avdd avdd_out 0

* SEQUENCER
ain [en_pin dvdd_ok bias_ok] [en dvdd_ok_d bias_ok_d] to_logic
aseq [zero zero zero zero zero zero zero zero zero zero bias_ok_d dvdd_ok_d en clk]
+ [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 trackb_d ready buf_en_d bias_en_d] sequencer
aout [buf_en_d bias_en_d] [buf_en_pin bias_en_pin] to_dvdd
Rbias_en bias_en_pin bias_en 1k
Rbuf_en buf_en_pin buf_en 1k
XLbias bias_en bias_on bias_onb hold dvdd avdd 0 level_shifter
XLbuf buf_en buf_on buf_onb hold dvdd avdd 0 level_shifter
Xmonitor dvdd hold dvdd_ok avdd 0 dvdd_monitor
Cbias_ok bias_ok 0 5f

* BIAS AND BUFFERS
Xbias bias_on bias_onb reftop ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
Xeven ineven n0 n0 ib_even buf_on buf_onb avdd_even 0 buffer_interstage
Xodd inodd n32 n32 ib_odd buf_on buf_onb avdd_odd 0 buffer_interstage
Xstring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 0 fine_string
Rtree n16 fine_out 4k
Xout fine_out vout vout ib_out buf_on buf_onb avdd_out 0 buffer_output
Cload vout 0 2p

* WIRE LOADS, AS IN THE TOP NETLIST
XWib_even ib_even 0 cparasitic c=20f
XWib_odd ib_odd 0 cparasitic c=20f
XWib_out ib_out 0 cparasitic c=20f

* SUPPLY RAMP, THEN EN LOW AND HIGH AGAIN
Vavdd avdd 0 pwl(0 0 10u {vdd})
Ven en_source 0 pwl(0 {dvdd} 20u {dvdd} 20.001u 0 30.026u 0 30.027u {dvdd})
Ren en_source en_pin 1k

* CLK and EN carry no pin capacitor, as in the top bench. KLU needs the 1e15
* Ohm shunt on every node, without which it stops at 2 us on a singular
* matrix; the shunt adds about 2 pA to the power-down current at tt.
.options method=gear reltol=1e-4 klu rshunt=1e15
.tran 1n 45u 0 2n
.save i(vmeter_even) i(vmeter_odd) i(vmeter_out) i(vavdd) v(bias_ok) v(buf_en) v(avdd) v(dvdd) v(xbias.rs)

.control
run

let ten = 30.0265u
meas tran dvdd_v find v(dvdd) at=1u
let half = dvdd_v/2

* power-down current with EN low
meas tran ipd avg i(vavdd) from=25u to=30u
let pd_na = -ipd*1e9

* bias core, from the end of the ramp and from the enable edge
* The core current is read as the voltage on its resistor, at the end of each
* case for its final value. The enable case ends at buf_en, which kicks the
* core through the output mirrors' drains; bias_kick_ns is the recovery.
meas tran fin_ramp avg v(xbias.rs) from=18u to=20u
meas tran fin_en avg v(xbias.rs) from=43u to=45u
let err_ramp = abs(v(xbias.rs) - fin_ramp)/abs(fin_ramp)
let err_en = abs(v(xbias.rs) - fin_en)/abs(fin_en)

* bias_ok and buf_en
meas tran tok_ramp when v(bias_ok)=half rise=1
meas tran bias_ok_avdd_v find v(avdd) when v(bias_ok)=half rise=1
meas tran tok_en when v(bias_ok)=half rise=1 from=30u
meas tran tbuf_ramp when v(buf_en)=half rise=1
meas tran buf_en_avdd_v find v(avdd) when v(buf_en)=half rise=1
meas tran tbuf_en when v(buf_en)=half rise=1 from=30u
let ramp_end = 20u
if tbuf_ramp > 10u
  let ramp_end = tbuf_ramp
end
meas tran tset_ramp when err_ramp=0.02 cross=last from=1u to=$&ramp_end
meas tran tset_en when err_en=0.02 cross=last from=30u to=$&tbuf_en
meas tran tkick when err_en=0.02 cross=last from=$&tbuf_en to=45u
let bias_kick_ns = (tkick - tbuf_en)*1e9
let ramp_ns = (max(tset_ramp, 10u) - 10u)*1e9
let enable_ns = (max(tset_en, ten) - ten)*1e9
let start_ns = max(ramp_ns, enable_ns)
let bias_ok_ns = (tok_en - ten)*1e9
let buf_en_ns = (tbuf_en - ten)*1e9

* each buffer's supply current, from buf_en to within 2 % of its final value
* Taken in the enable case, since in the supply case it follows AVDD.
meas tran even_final avg i(vmeter_even) from=43u to=45u
let even_error = abs(i(vmeter_even) - even_final)/abs(even_final)
meas tran even_settled when even_error=0.02 cross=last from=30u to=45u
let buffer_even_ns = (even_settled - tbuf_en)*1e9

meas tran odd_final avg i(vmeter_odd) from=43u to=45u
let odd_error = abs(i(vmeter_odd) - odd_final)/abs(odd_final)
meas tran odd_settled when odd_error=0.02 cross=last from=30u to=45u
let buffer_odd_ns = (odd_settled - tbuf_en)*1e9

meas tran out_final avg i(vmeter_out) from=43u to=45u
let out_error = abs(i(vmeter_out) - out_final)/abs(out_final)
meas tran out_settled when out_error=0.02 cross=last from=30u to=45u
let buffer_out_ns = (out_settled - tbuf_en)*1e9

echo "start_ns = $&start_ns"
echo "ramp_ns = $&ramp_ns"
echo "enable_ns = $&enable_ns"
echo "bias_ok_ns = $&bias_ok_ns"
echo "buf_en_ns = $&buf_en_ns"
echo "bias_ok_avdd_v = $&bias_ok_avdd_v"
echo "bias_kick_ns = $&bias_kick_ns"
echo "buffer_even_ns = $&buffer_even_ns"
echo "buffer_odd_ns = $&buffer_odd_ns"
echo "buffer_out_ns = $&buffer_out_ns"
echo "pd_na = $&pd_na"
.endc
.end
