ring stage delay against temperature

* include
.include spice/hpw_core.spice

* options
.option method=gear

* sources
vdd vdd 0 {vdd}
vss vss 0 0
iring 0 iring 5u
varm armsrc 0 pwl(0 0 1n 0 1.1n {vdd})
rarm armsrc arm 1k
ven ensrc 0 pwl(0 0 3n 0 3.1n {vdd})
ren ensrc en 1k

* device under test
xdut en arm iring q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck2 busy done wr vdd vss hpw_core
cck0 ck0 0 5f
cck2 ck2 0 5f

.control
set num_threads=1
save v(xdut.ph0) v(xdut.ph4) i(vdd)
set periods = ( )
set currents = ( )

* sweep temperature, overriding the corner's .temp
* The last crossing measured comes at 18.5 ns at ss_cold and -20 C.
foreach celsius -20 0 27 50 85
  option temp=$celsius
  echo "running at $celsius C"
  tran 20p 20n
  let pair = v(xdut.ph0) - v(xdut.ph4)
  meas tran start when pair=0 rise=1 td=7n
  meas tran stop when pair=0 rise=4 td=7n
  meas tran current avg i(vdd) from=$&start to=$&stop
  let period = (stop - start) / 3
  let drawn = -current
  set periods = ( $periods $&period )
  set currents = ( $currents $&drawn )
end

* reduce to the temperature coefficient
compose temps values -20 0 27 50 85
compose periods values $periods
let delays = periods / 8 * 1e12
let td_ps_m20 = delays[0]
let td_ps_0 = delays[1]
let td_ps_27 = delays[2]
let td_ps_50 = delays[3]
let td_ps_85 = delays[4]
compose currents values $currents
let ring_ua = currents[2] * 1e6
let drift = abs(delays / td_ps_27 - 1) / (abs(temps - 27) + (temps eq 27)) * 1e6
let tc_ppm_k = vecmax(drift)
let period_min_ns = vecmin(periods) * 1e9
echo "td_ps_m20 = $&td_ps_m20"
echo "td_ps_0 = $&td_ps_0"
echo "td_ps_27 = $&td_ps_27"
echo "td_ps_50 = $&td_ps_50"
echo "td_ps_85 = $&td_ps_85"
echo "tc_ppm_k = $&tc_ppm_k"
echo "period_min_ns = $&period_min_ns"
echo "ring_ua = $&ring_ua"
.endc
.end
