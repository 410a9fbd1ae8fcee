hpw_comparator edge delays, skew and power-down

* options
.option method=gear reltol=1e-4

* parameters
.param vref_level=1.1
.param slope=32.5e6
.param top_low={vref_level+0.1}
.param fall_high='(3.0-0.5)/slope'
.param fall_low='(top_low-0.5)/slope'
.param flat_short='4n-0.3n*(top_low-vref_level)/top_low-(top_low-vref_level)/slope'
.param flat_long='flat_short+60n'
.param t_high=20n
.param t_short=120n
.param t_long=160n
.param t_off=280n
.param t_pd=340n

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhalf half 0 {vdd/2}

* bias current, removed with the enable as the bias block does
iicmp 0 icmp pwl 0 5u {t_off} 5u {t_off+1n} 0

* enable through 1 kohm
venable enable_source 0 pwl 0 {vdd} {t_off} {vdd} {t_off+100p} 0
renable enable_source en 1k

* reference through 10 kohm
vref ref_source 0 {vref_level}
rref ref_source inm 10k

* anode-like pulses through the avalanche switch resistance
vanode anode_source 0 pwl
+ 0 0 {t_high} 0
+ {t_high+0.3n} 3.0 {t_high+2.3n} 3.0 {t_high+2.3n+fall_high} 0.5 {t_high+3.3n+fall_high} 0
+ {t_short} 0 {t_short+0.3n} {top_low} {t_short+0.3n+flat_short} {top_low}
+ {t_short+0.3n+flat_short+fall_low} 0.5 {t_short+1.3n+flat_short+fall_low} 0
+ {t_long} 0 {t_long+0.3n} {top_low} {t_long+0.3n+flat_long} {top_low}
+ {t_long+0.3n+flat_long+fall_low} 0.5 {t_long+1.3n+flat_long+fall_low} 0
+ {t_pd} 0 {t_pd+0.3n} 3.0 {t_pd+10n} 3.0 {t_pd+11n} 0
ranode anode_source inp 200
canode inp 0 195f

* device under test
x1 inp inm out icmp en vddh vdd 0 hpw_comparator

* core input load
xloadn load out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloadp load out vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_load out 0 5f

* control
.control
set num_threads=1
save v(inp) v(ref_source) v(out) v(half) i(vdd) i(vddh)
* collect one value for each temperature
let rise = vector(3)*0
let fall = vector(3)*0
let skew_high = vector(3)*0
let skew_short = vector(3)*0
let skew_long = vector(3)*0
let supply = 0
let leakage = 0
let out_off = 0
let width_short = 0
let width_long = 0

* run the corner's temperature, then -20 and 85 C
let index = 0
foreach celsius corner -20 85
  if index > 0
    option temp=$celsius
  end
  * simulate power-down only in the first run
  if index = 0
    tran 20p 1.2u 0 50p
  else
    tran 20p 260n 0 50p
  end

  * measure delays from VREF to VDD/2
  meas tran in_rise_high when v(inp)=v(ref_source) rise=1 td=15n
  meas tran out_rise_high when v(out)=v(half) rise=1 td=15n
  meas tran in_fall_high when v(inp)=v(ref_source) fall=1 td=15n
  meas tran out_fall_high when v(out)=v(half) fall=1 td=15n
  meas tran in_rise_short when v(inp)=v(ref_source) rise=1 td=115n
  meas tran out_rise_short when v(out)=v(half) rise=1 td=115n
  meas tran in_fall_short when v(inp)=v(ref_source) fall=1 td=115n
  meas tran out_fall_short when v(out)=v(half) fall=1 td=115n
  meas tran in_rise_long when v(inp)=v(ref_source) rise=1 td=155n
  meas tran out_rise_long when v(out)=v(half) rise=1 td=155n
  meas tran in_fall_long when v(inp)=v(ref_source) fall=1 td=155n
  meas tran out_fall_long when v(out)=v(half) fall=1 td=155n

  let rise[index] = out_rise_high - in_rise_high
  let fall[index] = out_fall_high - in_fall_high
  let skew_high[index] = fall[index] - rise[index]
  let skew_short[index] = (out_fall_short - in_fall_short) - (out_rise_short - in_rise_short)
  let skew_long[index] = (out_fall_long - in_fall_long) - (out_rise_long - in_rise_long)

  * take idle and power-down figures
  if index = 0
    meas tran vdd_idle avg i(vdd) from=250n to=270n
    meas tran vddh_idle avg i(vddh) from=250n to=270n
    meas tran vdd_off avg i(vdd) from=1.1u to=1.2u
    meas tran vddh_off avg i(vddh) from=1.1u to=1.2u
    meas tran out_high_off max v(out) from=300n to=1.2u
    let supply[0] = -(vdd_idle + vddh_idle)
    let leakage[0] = -(vdd_off + vddh_off)
    let out_off[0] = out_high_off
    let width_short[0] = out_fall_short - out_rise_short
    let width_long[0] = out_fall_long - out_rise_long
  end
  let index = index + 1
end

* reduce and print figures
let rise_ns = rise[0]*1e9
let fall_ns = fall[0]*1e9
let skew_ns = skew_high[0]*1e9
let spread_high = vecmax(skew_high) - vecmin(skew_high)
let spread_short = vecmax(skew_short) - vecmin(skew_short)
let spread_long = vecmax(skew_long) - vecmin(skew_long)
let skew_tc_ns = 1e9*max(spread_high, max(spread_short, spread_long))
let skew_4_64_ps = 1e12*abs(skew_long[0] - skew_short[0])
let supply_ua = supply*1e6
let pd_out_v = out_off
let pd_current_na = leakage*1e9
let width_4_ns = width_short*1e9
let width_64_ns = width_long*1e9

let skew_corner = skew_high[0]*1e9
let skew_cold = skew_high[1]*1e9
let skew_hot = skew_high[2]*1e9
echo "3.0 V pulse skew at the corner, -20 and 85 C (ns): $&skew_corner $&skew_cold $&skew_hot"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"
echo "skew_tc_ns = $&skew_tc_ns"
echo "skew_4_64_ps = $&skew_4_64_ps"
echo "width_4_ns = $&width_4_ns"
echo "width_64_ns = $&width_64_ns"
echo "supply_ua = $&supply_ua"
echo "pd_out_v = $&pd_out_v"
echo "pd_current_na = $&pd_current_na"
.endc

.end
