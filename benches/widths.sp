hpw_quench and hpw_comparator EN widths at 1.5 V and 3.0 V excess bias

* options
.option method=gear reltol=1e-4

* parameters
.param vref_level=1.1
.param t_low=10n t_high=80n

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* bench bias currents
iiq 0 iq 5u
iicmp 0 icmp 5u

* enable through 1 kohm
venable enable_source 0 {vdd}
renable enable_source ena 1k

* reference through 10 kohm
vvref vref_source 0 {vref_level}
rvref vref_source vref 10k

* bench spad: 150 fF to a cathode held through 1 kohm, 200 ohm avalanche switch
cspad anode cathode 150f
rcathode cathode cathode_source 1k
vcathode cathode_source 0 20
savalanche anode vex_source trig 0 avalanche
.model avalanche sw vt=0.5 vh=0 ron=200 roff=1e12
cwire anode 0 30f

* excess bias, 1.5 V for the first avalanche and 3.0 V for the second
vvex vex_source 0 pwl(0 1.5 {t_low+10n} 1.5 {t_low+10.1n} 3.0)

* avalanches, switch closed for 0.5 ns
vtrig trig 0 pwl(0 0
+ {t_low} 0 {t_low+0.05n} 1 {t_low+0.5n} 1 {t_low+0.55n} 0
+ {t_high} 0 {t_high+0.05n} 1 {t_high+0.5n} 1 {t_high+0.55n} 0)

* devices under test
xquench anode iq ena vddh vdd 0 hpw_quench
xcomp anode vref en icmp ena vddh vdd 0 hpw_comparator

* wire estimates as in the macro
cw_anode anode 0 5f
cw_en en 0 5f
cw_iq iq 0 10f
cw_icmp icmp 0 10f

* core input load
xloadp load en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xloadn load en 0 0 sg13_lv_nmos w=0.3u l=0.13u

* control
.control
set num_threads=1
save v(en) v(anode) v(vdd)
tran 20p 170n 0 50p

* measure both widths at VDD/2
let half = vecmax(v(vdd))/2
meas tran width_low trig v(en) val=$&half rise=1 td=5n targ v(en) val=$&half fall=1 td=5n
meas tran width_high trig v(en) val=$&half rise=1 td=75n targ v(en) val=$&half fall=1 td=75n
meas tran anode_rest find v(anode) at=79n

let width_1v5_ns = width_low*1e9
let width_3v0_ns = width_high*1e9
let span_ns = width_3v0_ns - width_1v5_ns
echo "anode_rest_v = $&anode_rest"
echo "width_1v5_ns = $&width_1v5_ns"
echo "width_3v0_ns = $&width_3v0_ns"
echo "span_ns = $&span_ns"
.endc

.end
