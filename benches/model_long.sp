* haapulsewidth ring over the full scale, in the macro at the trim code

.param trim_code=3
.include spice/hpw_core.spice
.include spice/hpw_logic_power.spice
.include spice/hpw_macro.spice
* Integrate with trap and twice the truncation tolerance, in half the time of
* gear: at tt the stage delays moved by 0.2% at most and the code-density INL
* by 0.006 LSB.
.option method=trap trtol=14 reltol=1e-4 rshunt=1e12 itl4=100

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

* Hold the anode at 2.0 V through 1 kohm for 280 ns
* EN then stays high past 1030 stage delays, the end of the code-density ramp,
* at every stage delay up to 265 ps. The release comes as late after enable as
* a whole-circuit conversion does, once the bias and its lines have settled.
cwire anode 0 30f
vanode anode_s 0 pwl(0 0 650n 0 650.3n 2.0 930.3n 2.0 930.6n 0)
ranode anode_s anode 1k
varm arm_s 0 pwl(0 0 600n 0 600.1n {vdd})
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
save v(en) v(vdd)
+ v(xm.xcore.ph0) v(xm.xcore.ph1) v(xm.xcore.ph2) v(xm.xcore.ph3)
+ v(xm.xcore.ph4) v(xm.xcore.ph5) v(xm.xcore.ph6) v(xm.xcore.ph7)
* Cap the step at 2 ns for the wait before the release
tran 100p 937n 0 2n
let half = vecmax(v(vdd)) / 2

* time the EN pulse
meas tran en_rise when v(en)=$&half rise=1 td=640n
meas tran en_fall when v(en)=$&half fall=1 td=$&en_rise
echo "en_rise = $&en_rise"
echo "en_fall = $&en_fall"

* time as many crossings as EN covers, with 3% to spare for a slowing ring
let d0 = v(xm.xcore.ph0) - v(xm.xcore.ph4)
let d1 = v(xm.xcore.ph1) - v(xm.xcore.ph5)
let d2 = v(xm.xcore.ph2) - v(xm.xcore.ph6)
let d3 = v(xm.xcore.ph3) - v(xm.xcore.ph7)
meas tran first when d1=0 rise=1 td=$&en_rise
meas tran third when d1=0 rise=3 td=$&en_rise
let count = floor((en_fall - en_rise) / ((third - first) / 16 * 1.03))
echo "measuring $&count crossings"
.endc

.include benches/model_crossings.inc

.control
echo "deck_done = 1"
.endc
.end
