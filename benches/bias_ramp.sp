bias_ok on a slow AVDD ramp from 0 with REFTOP already up, bias block alone
* The case of the 100 us ramp of the whole circuit (make avdd_ramp), reduced
* to the bias block: REFTOP at 1.424 V from the start, AVDD from 0 to the
* corner supply in 100 us, EN following AVDD as the enable shifter's output
* does. Prints the lowest AVDD at which bias_ok is high; it must sit at the
* detector's rising threshold, not in the window where the comparators lack
* headroom.

Vavdd avdd 0 pwl(0 0 100u {vdd} 110u {vdd})
Vdvdd dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Creftop reftop 0 10p
Een en 0 avdd 0 1
Venb enb 0 0
Xbias en enb reftop ib_even ib_odd ib_out bias_ok dvdd avdd 0 bias
XLeven ib_even ib_even avdd avdd sg13_hv_pmos w=28u l=4u ng=2
XLodd ib_odd ib_odd avdd avdd sg13_hv_pmos w=28u l=4u ng=2
XLout ib_out ib_out avdd avdd sg13_hv_pmos w=28u l=4u ng=2
Cbias_ok bias_ok 0 5f

.options method=gear maxord=1 reltol=1e-4
.control
save v(avdd) v(bias_ok) v(dvdd) v(xbias.al) v(xbias.rl) v(xbias.good) v(xbias.kick) v(xbias.ok_a) v(xbias.c2) v(xbias.ct) v(xbias.ng) v(xbias.hg) v(xbias.lowb)
tran 10n 110u 0 20n
meas tran dvdd_v find v(dvdd) at=1u
let half = dvdd_v/2
let ok_high = v(bias_ok) - half
meas tran t_ok when ok_high=0 rise=1
meas tran bias_ok_avdd_v find v(avdd) at=t_ok
meas tran t_ok_last when ok_high=0 rise=last
meas tran bias_ok_last_avdd_v find v(avdd) at=t_ok_last
let low_share = v(xbias.lowb) / max(v(avdd), 0.1)
meas tran t_guard when low_share=0.5 fall=last
meas tran guard_avdd_v find v(avdd) at=t_guard
echo "guard_avdd_v = $&guard_avdd_v"
echo "bias_ok_avdd_v = $&bias_ok_avdd_v"
echo "bias_ok_last_avdd_v = $&bias_ok_last_avdd_v"
.endc
.end
