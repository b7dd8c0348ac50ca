bias_ok threshold of the bias block, AVDD swept slowly upward
* A DC sweep stands for a slow ramp; each point starts from the last, so the
* detector is read on its rising branch. EN is tied to AVDD.

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Xbias avdd 0 ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
XLeven ib_even ib_even avdd avdd sg13_hv_pmos w=28u l=4u ng=2
XLodd ib_odd ib_odd avdd avdd sg13_hv_pmos w=28u l=4u ng=2
XLout ib_out ib_out avdd avdd sg13_hv_pmos w=28u l=4u ng=2

.options reltol=1e-5
.control
save v(bias_ok) v(avdd) v(xbias.trip) v(xbias.good) v(xbias.ok_a)
dc vavdd 1.5 3.6 0.005
meas dc rise_v when v(xbias.ok_a)=1 rise=1
meas dc trip_v when v(xbias.trip)=1 fall=1
meas dc good_v when v(xbias.good)=1 rise=1
echo "bias_ok_rise_v = $&rise_v"
.endc
.end
