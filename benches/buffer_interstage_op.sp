interstage buffer operating point at both ends of the input range, biased from the bias block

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
VIN inp 0 0.4
XDUT inp out out ibias en enb avdd 0 buffer_interstage
RL out ret 32k
VRET ret 0 0.368
CL out 0 1.5p

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
op
let ibias_ua = @n.xbias.xmo1.nsg13_hv_nmos[ids]*1e6
echo "ibias_ua = $&ibias_ua"
let vds_casc_lo = v(xdut.n1) - v(xdut.s1)
let vdsat_casc_lo = @n.xdut.xm4c.nsg13_hv_nmos[vdss]
let vds_load_lo = v(xdut.s1)
let vdsat_load_lo = @n.xdut.xm4.nsg13_hv_nmos[vdss]
let vsd_pair_lo = v(xdut.tail) - v(xdut.n1)
echo "vcn_lo = $&v(xdut.vcn)"
echo "n1_lo = $&v(xdut.n1)"
echo "vds_casc_lo = $&vds_casc_lo"
echo "vdsat_casc_lo = $&vdsat_casc_lo"
echo "vds_load_lo = $&vds_load_lo"
echo "vdsat_load_lo = $&vdsat_load_lo"
echo "vsd_pair_lo = $&vsd_pair_lo"
let idd = -i(vdd)*1e6
echo "idd_lo_ua = $&idd"

alter vin dc = 1.424
alter vret dc = 1.392
op
let vds_casc_hi = v(xdut.n1) - v(xdut.s1)
let vdsat_casc_hi = @n.xdut.xm4c.nsg13_hv_nmos[vdss]
let vsd_tail_hi = v(avdd) - v(xdut.tail)
echo "vds_casc_hi = $&vds_casc_hi"
echo "vdsat_casc_hi = $&vdsat_casc_hi"
echo "vsd_tail_hi = $&vsd_tail_hi"
.endc
.end
