ring stage delays for the model, core alone

* include
.include spice/hpw_core.spice

* options
.option method=gear

* sources
* The ring runs for a period and a half from its release, long enough to time
* each stage once after the slow first transition.
vdd vdd 0 {vdd}
vss vss 0 0
iring vdd iring 5u
varm armsrc 0 pwl(0 0 0.1n 0 0.2n {vdd})
rarm armsrc arm 1k
ven ensrc 0 pwl(0 0 0.3n 0 0.4n {vdd})
ren ensrc en 1k

* device under test
xdut en arm iring q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck2 busy done wr vdd vss hpw_core
cck0 ck0 0 5f
cck2 ck2 0 5f
cbusy busy 0 2f
cwr wr 0 2f

.control
set num_threads=1
save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
+ v(en) v(vdd)
tran 20p 4.65n
let half = vecmax(v(vdd)) / 2
meas tran en_rise when v(en)=$&half rise=1
echo "en_rise = $&en_rise"
let d0 = v(xdut.ph0) - v(xdut.ph4)
let d1 = v(xdut.ph1) - v(xdut.ph5)
let d2 = v(xdut.ph2) - v(xdut.ph6)
let d3 = v(xdut.ph3) - v(xdut.ph7)
let count = 12
.endc

.include benches/model_crossings.inc

.control
echo "deck_done = 1"
.endc
.end
