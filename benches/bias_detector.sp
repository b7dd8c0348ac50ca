bias_ok thresholds of the bias block, AVDD ramped slowly up and down
* AVDD ramps from 1.5 to 3.6 V in 10 ms and back to 2.3 V at the same rate,
* 0.21 mV/us, where the comparator lags by under a millivolt (5 mV at 1 mV/us).
* A DC sweep does not get past the comparator's snap at every corner. Then,
* with AVDD at its corner value, REFTOP ramps from 0.8 to 1.424 V in 1 ms,
* far slower than the slew check sees. EN follows AVDD through 1 kOhm until
* 17.7 ms, then falls, and the power-down current is averaged over the last
* 100 us.
* Second-order gear stalled at the comparator's snap at eight of thirteen
* corners: the step grows to 4 us between snaps and falls to picoseconds at
* each. Backward Euler (maxord=1) passes every corner and moves no threshold
* by more than 1 mV where both ran.

Vavdd avdd 0 pwl(0 1.5 10m 3.6 10.1m 3.6 16.29m 2.3 16.4m 2.3 16.5m {vdd})
Vdvdd dvdd 0 {dvdd}
Vreftop reftop_source 0 pwl(0 1.424 16.6m 1.424 16.601m 0.8 16.7m 0.8 17.7m 1.424)
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Ven en_source 0 pwl(0 1.5 10m 3.6 10.1m 3.6 16.29m 2.3 16.4m 2.3 16.5m {vdd} 17.7m {vdd} 17.701m 0)
Venb enb_source 0 pwl(0 0 17.7m 0 17.701m {vdd})
Ren en_source en 1k
Renb enb_source enb 1k
Xbias en enb reftop ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
XLeven ib_even ib_even avdd avdd sg13_hv_pmos w=28u l=4u ng=2
XLodd ib_odd ib_odd avdd avdd sg13_hv_pmos w=28u l=4u ng=2
XLout ib_out ib_out avdd avdd sg13_hv_pmos w=28u l=4u ng=2

.options method=gear maxord=1 reltol=1e-4
.control
save v(avdd) v(reftop) v(xbias.al) v(xbias.rl) v(xbias.ok_a) v(xbias.v36) i(vavdd)
tran 1u 17.9m 0 4u

* AVDD UP AND DOWN
let al_share = v(xbias.al) / v(avdd)
let ok_share = v(xbias.ok_a) / v(avdd)
let rl_share = v(xbias.rl) / v(avdd)
meas tran t_rise when al_share=0.5 fall=1 from=0 to=10.05m
meas tran t_fall when al_share=0.5 rise=1 from=10.05m to=16.4m
meas tran t_ok_rise when ok_share=0.5 rise=1 from=0 to=10.05m
meas tran t_ok_fall when ok_share=0.5 fall=1 from=10.05m to=16.4m
meas tran ok_rises when ok_share=0.5 rise=last from=0 to=10.05m
meas tran avdd_rise_v find v(avdd) at=t_rise
meas tran avdd_fall_v find v(avdd) at=t_fall
meas tran bias_ok_rise_v find v(avdd) at=t_ok_rise
meas tran bias_ok_fall_v find v(avdd) at=t_ok_fall
let hysteresis_mv = (avdd_rise_v - avdd_fall_v) * 1e3
let bias_ok_extra_rise_us = (ok_rises - t_ok_rise) * 1e6
meas tran iavdd avg i(vavdd) from=10.05m to=10.1m
let iavdd_ua = -iavdd * 1e6

* REFTOP UP
meas tran t_present when rl_share=0.5 fall=1 from=16.7m to=17.7m
meas tran reftop_present_v find v(reftop) at=t_present
meas tran avdd_now find v(avdd) at=t_present
let reftop_present_ratio = reftop_present_v / avdd_now

* POWER-DOWN
* The divider current is its top node over the nominal 1.3 MOhm.
meas tran ipd avg i(vavdd) from=17.8m to=17.9m
meas tran v36_pd avg v(xbias.v36) from=17.8m to=17.9m
let pd_na = -ipd * 1e9
let divider_pd_na = v36_pd / 1.3e6 * 1e9

echo "avdd_rise_v = $&avdd_rise_v"
echo "avdd_fall_v = $&avdd_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "bias_ok_rise_v = $&bias_ok_rise_v"
echo "bias_ok_fall_v = $&bias_ok_fall_v"
echo "reftop_present_v = $&reftop_present_v"
echo "reftop_present_ratio = $&reftop_present_ratio"
echo "bias_ok_extra_rise_us = $&bias_ok_extra_rise_us"
echo "iavdd_3v6_ua = $&iavdd_ua"
echo "pd_na = $&pd_na"
echo "divider_pd_na = $&divider_pd_na"
.endc
.end
