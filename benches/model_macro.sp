* haapulsewidth model parameters: quench slope, comparator edges and ring, in the macro at the trim code

.param trim_code=3
.include spice/hpw_core.spice
.include spice/hpw_logic_power.spice
.include spice/hpw_macro.spice
.option method=gear reltol=1e-4 rshunt=1e12 itl4=100

vvdd vdd 0 pwl(0 0 10n {vdd})
vvddh vddh 0 pwl(0 0 10n {vddh})
xm anode vref enable trim2 trim1 trim0 arm en busy done wr
+ ck0 ck2 q0 q1 q2 q3 q4 q5 q6 q7 enl awake ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ vddl vddh vdd 0 hpw_macro

* logic input loads
cck0 ck0 0 5f
cck2 ck2 0 5f
cbusy busy 0 2f
cwr wr 0 2f

* Bench SPAD
cspad anode cathode 150f
rcathode cathode cathode_s 1k
vcathode cathode_s 0 20
savalanche anode vex_s trig 0 avalanche
.model avalanche sw vt=0.5 vh=0 ron=200 roff=1e12
cwire anode 0 30f

* A long avalanche at 3.0 V with the core armed, then a short one at 1.5 V
* after arm has cleared the core. They come as late after enable as the
* whole-circuit conversions do, because the ring's bias lines settle for some
* 500 ns, and the short one finds the anode at ground for 80 ns, as a
* conversion after another does: with only 10 ns there, the sink's mirror was
* still leaving triode and the EN width came out 0.5 ns longer.
.param vex_long=3.0 vex_short=1.5
vvex vex_s 0 pwl(0 {vex_long} 720n {vex_long} 721n {vex_short})
vtrig trig 0 pwl(0 0 650n 0 650.05n 1 650.5n 1 650.55n 0 820n 0 820.05n 1 820.5n 1 820.55n 0)
varm arm_s 0 pwl(0 0 600n 0 600.1n {vdd} 730n {vdd} 730.1n 0 740n 0 740.1n {vdd})
rarm arm_s arm 1k

vvref vref_s 0 1.1
rvref vref_s vref 10k
venable enable_s 0 pwl(0 0 60n 0 60.1n {vdd})
renable enable_s enable 1k
vtrim2 trim2_s 0 {vdd*floor(trim_code/4)}
vtrim1 trim1_s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

.control
set num_threads=1
save v(anode) v(vref) v(vex_s) v(en) v(done) v(wr) v(ck0) v(ck2) v(vdd)
+ v(xm.xcore.ph0) v(xm.xcore.ph1) v(xm.xcore.ph2) v(xm.xcore.ph3)
+ v(xm.xcore.ph4) v(xm.xcore.ph5) v(xm.xcore.ph6) v(xm.xcore.ph7)
tran 100p 840n 0 10n
let half = vecmax(v(vdd)) / 2

* fit the anode ramp between 2.9 and 1.15 V
echo "measuring the quench slope"
meas tran t_high when v(anode)=2.9 fall=1 td=650n
meas tran t_low when v(anode)=1.15 fall=1 td=650n
let slope_v_per_ns = 1.75e-9 / (t_low - t_high)
let vex_long = v(vex_s)[0]
let vex_short = v(vex_s)[length(v(vex_s)) - 1]
echo "vex_long = $&vex_long"
echo "vex_short = $&vex_short"
echo "slope_v_per_ns = $&slope_v_per_ns"

* time the comparator's edges against the anode's VREF crossings
echo "measuring the comparator"
let over = v(anode) - v(vref)
meas tran up_1 when over=0 rise=1 td=640n
meas tran down_1 when over=0 fall=1 td=650.6n
meas tran up_2 when over=0 rise=1 td=815n
meas tran down_2 when over=0 fall=1 td=820.6n
meas tran en_up_1 when v(en)=$&half rise=1 td=640n
meas tran en_down_1 when v(en)=$&half fall=1 td=650.6n
meas tran en_up_2 when v(en)=$&half rise=1 td=815n
meas tran en_down_2 when v(en)=$&half fall=1 td=820.6n
let rise_long = en_up_1 - up_1
let rise_short = en_up_2 - up_2
let fall_long = en_down_1 - down_1
let fall_short = en_down_2 - down_2
let above_long = down_1 - up_1
let above_short = down_2 - up_2
let vref_level = v(vref)[length(v(vref)) - 1]
echo "rise_long = $&rise_long"
echo "rise_short = $&rise_short"
echo "fall_long = $&fall_long"
echo "fall_short = $&fall_short"
echo "above_long = $&above_long"
echo "above_short = $&above_short"
echo "vref_level = $&vref_level"

* the ring during the long pulse
let ph0 = v(xm.xcore.ph0)
let ph1 = v(xm.xcore.ph1)
let ph2 = v(xm.xcore.ph2)
let ph3 = v(xm.xcore.ph3)
let ph4 = v(xm.xcore.ph4)
let ph5 = v(xm.xcore.ph5)
let ph6 = v(xm.xcore.ph6)
let ph7 = v(xm.xcore.ph7)
let en = v(en)
let done = v(done)
let wr = v(wr)
let ck0 = v(ck0)
let ck2 = v(ck2)
let t_start = 640e-9
.endc

.include benches/model_ring.inc
.end
