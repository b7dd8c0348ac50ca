output buffer loop gain in the follower, 4 kOhm source and 2 pF load, biased from the bias block
.options method=gear reltol=1e-5

VDD avdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VDVDD dvdd 0 {dvdd}
Vreftop reftop_source 0 1.424
Rreftop reftop_source reftop 20
Xbias en enb reftop ib_even ib_odd ibias bias_ok dvdd avdd 0 bias

* SOURCE AND LOAD
* The fine tree's series switches are modelled as 4 kOhm of rppd with 1 pF on
* the buffer's input node.
VIN src 0 0.912
XRS src inp 0 rppd w=2u l=30.7u
CIN inp 0 1p
XDUT inp inn out ibias en enb avdd 0 buffer_output
CL out 0 2p

* LOOP BREAK
LBRK out inn 1e9
CINJ inj inn 1
VINJ inj 0 dc 0 ac 1

.control
save out inn

* LOOP GAIN AT THREE INPUT LEVELS
let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 0.912
let levels[2] = 1.424
let pm_all = vector(3)
let gbw_all = vector(3)
let k = 0
while k < 3
  alter vin dc = levels[k]
  ac dec 50 1k 1g
  let t = -v(out)/v(inn)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let ugf = 0
  let phase = 0
  meas ac ugf when mag=0 fall=1
  meas ac phase find ph at=ugf
  let gbw_all[k] = ugf/1e6
  let pm_all[k] = 180 + phase
  destroy ac1
  let k = k + 1
end
let gbw_low = gbw_all[0]
let gbw = gbw_all[1]
let gbw_high = gbw_all[2]
let pm_low = pm_all[0]
let pm = pm_all[1]
let pm_high = pm_all[2]
let pm_min = vecmin(pm_all)
echo "gbw_low_mhz = $&gbw_low"
echo "gbw_mhz = $&gbw"
echo "gbw_high_mhz = $&gbw_high"
echo "pm_low_deg = $&pm_low"
echo "pm_mid_deg = $&pm"
echo "pm_high_deg = $&pm_high"
echo "pm_deg = $&pm_min"
.endc
.end
