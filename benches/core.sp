core conversion sequence

* include
.include spice/hpw_core.spice

* options
.option method=gear

* sources
vdd vdd 0 {vdd}
vss vss 0 0
iring 0 iring 5u
varm armsrc 0 pwl(0 0 5n 0 5.1n {vdd} 230n {vdd} 230.1n 0 245n 0 245.1n {vdd} 315n {vdd} 315.1n 0 320n 0 320.1n {vdd} 395n {vdd} 395.1n 0)
rarm armsrc arm 1k
ven ensrc 0 pwl(0 0 10n 0 10.1n {vdd} 19.3n {vdd} 19.4n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 301.4n {vdd} 301.5n 0 325n 0 325.1n {vdd} 380.6n {vdd} 380.7n 0)
ren ensrc en 1k

* device under test
xdut en arm iring q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck2 busy done wr vdd vss hpw_core

* logic input loads
cck0 ck0 0 5f
cck2 ck2 0 5f
cbusy busy 0 2f
cdone done 0 2f
cwr wr 0 2f
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f

.control
set num_threads=1
save v(en) v(arm) v(busy) v(done) v(wr) v(ck0) v(xdut.run) v(xdut.runb) v(xdut.strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
echo "running four en pulses"
* Cap the step at 100 ps, not at the 20 ps print step, so that the frozen spans run fast
tran 20p 400n 0 100p

* read the hold state before the first pulse
echo "reading the hold state"

meas tran hold_ph0 find v(xdut.ph0) at=8n
meas tran hold_ph1 find v(xdut.ph1) at=8n
meas tran hold_ph2 find v(xdut.ph2) at=8n
meas tran hold_ph3 find v(xdut.ph3) at=8n
meas tran hold_ph4 find v(xdut.ph4) at=8n
meas tran hold_ph5 find v(xdut.ph5) at=8n
meas tran hold_ph6 find v(xdut.ph6) at=8n
meas tran hold_ph7 find v(xdut.ph7) at=8n

* time the release, the freeze and the write of the first pulse
echo "timing pulse 1"
meas tran en_rise when v(en)=0.6 rise=1
meas tran run_rise when v(xdut.run)=0.6 rise=1
meas tran en_fall when v(en)=0.6 fall=1
meas tran run_fall when v(xdut.run)=0.6 fall=1
meas tran done_rise when v(done)=0.6 rise=1
meas tran wr_rise when v(wr)=0.6 rise=1
meas tran runb_rise when v(xdut.runb)=0.6 rise=1 td=$&en_fall
let start_ns = (run_rise - en_rise) * 1e9
let freeze_skew_ps = (runb_rise - run_fall) * 1e12
let freeze_ns = (run_fall - en_fall) * 1e9
let done_to_wr_ns = (wr_rise - done_rise) * 1e9
echo "start_ns = $&start_ns"
echo "freeze_ns = $&freeze_ns"
echo "done_to_wr_ns = $&done_to_wr_ns"
* The sinks stop on run and the sources on runb, so falling and rising stages
* freeze this far apart
echo "freeze_skew_ps = $&freeze_skew_ps"

* measure the drift of the frozen ring over 200 ns, across an en pulse that done locks out
echo "checking the frozen ring"

meas tran early_ph0 find v(xdut.ph0) at=25n
meas tran late_ph0 find v(xdut.ph0) at=225n
meas tran early_ph1 find v(xdut.ph1) at=25n
meas tran late_ph1 find v(xdut.ph1) at=225n
meas tran early_ph2 find v(xdut.ph2) at=25n
meas tran late_ph2 find v(xdut.ph2) at=225n
meas tran early_ph3 find v(xdut.ph3) at=25n
meas tran late_ph3 find v(xdut.ph3) at=225n
meas tran early_ph4 find v(xdut.ph4) at=25n
meas tran late_ph4 find v(xdut.ph4) at=225n
meas tran early_ph5 find v(xdut.ph5) at=25n
meas tran late_ph5 find v(xdut.ph5) at=225n
meas tran early_ph6 find v(xdut.ph6) at=25n
meas tran late_ph6 find v(xdut.ph6) at=225n
meas tran early_ph7 find v(xdut.ph7) at=25n
meas tran late_ph7 find v(xdut.ph7) at=225n
let drifts = vector(8)
let drifts[0] = abs(late_ph0 - early_ph0)
let drifts[1] = abs(late_ph1 - early_ph1)
let drifts[2] = abs(late_ph2 - early_ph2)
let drifts[3] = abs(late_ph3 - early_ph3)
let drifts[4] = abs(late_ph4 - early_ph4)
let drifts[5] = abs(late_ph5 - early_ph5)
let drifts[6] = abs(late_ph6 - early_ph6)
let drifts[7] = abs(late_ph7 - early_ph7)
let frozen_drift_mv = vecmax(drifts) * 1e3
echo "frozen_drift_mv = $&frozen_drift_mv"
meas tran locked_busy find v(busy) at=225n
meas tran locked_done find v(done) at=225n

* check that a pulse rising before arm is ignored
echo "checking the pulse that rose before arm"
meas tran ignored_busy find v(busy) at=262n
meas tran ignored_done find v(done) at=262n
echo "ignored_busy_v = $&ignored_busy"
echo "ignored_done_v = $&ignored_done"

* take the ring period from the longest pulse
meas tran ck_first when v(ck0)=0.6 rise=5 td=325n
meas tran ck_last when v(ck0)=0.6 rise=15 td=325n
let td_ns = (ck_last - ck_first) / 10 / 8 * 1e9
let td_ps = td_ns * 1e3
echo "td_ps = $&td_ps"


* read the latches, and the frozen phases as the strobe starts, after pulse 1 (9.3 ns)
echo "reading pulse 1"
meas tran q0_1 find v(q0) at=30n
meas tran ph0_1 find v(xdut.ph0) when v(xdut.strobe)=0.3 rise=1
meas tran q1_1 find v(q1) at=30n
meas tran ph1_1 find v(xdut.ph1) when v(xdut.strobe)=0.3 rise=1
meas tran q2_1 find v(q2) at=30n
meas tran ph2_1 find v(xdut.ph2) when v(xdut.strobe)=0.3 rise=1
meas tran q3_1 find v(q3) at=30n
meas tran ph3_1 find v(xdut.ph3) when v(xdut.strobe)=0.3 rise=1
meas tran q4_1 find v(q4) at=30n
meas tran ph4_1 find v(xdut.ph4) when v(xdut.strobe)=0.3 rise=1
meas tran q5_1 find v(q5) at=30n
meas tran ph5_1 find v(xdut.ph5) when v(xdut.strobe)=0.3 rise=1
meas tran q6_1 find v(q6) at=30n
meas tran ph6_1 find v(xdut.ph6) when v(xdut.strobe)=0.3 rise=1
meas tran q7_1 find v(q7) at=30n
meas tran ph7_1 find v(xdut.ph7) when v(xdut.strobe)=0.3 rise=1
let code_1 = 0
let errors_1 = 0
let bit = q0_1 gt 0.6
let code_1 = code_1 + bit * 128
let split = ph0_1 - ph4_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q1_1 gt 0.6
let code_1 = code_1 + bit * 64
let split = ph1_1 - ph5_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q2_1 gt 0.6
let code_1 = code_1 + bit * 32
let split = ph2_1 - ph6_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q3_1 gt 0.6
let code_1 = code_1 + bit * 16
let split = ph3_1 - ph7_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q4_1 gt 0.6
let code_1 = code_1 + bit * 8
let split = ph4_1 - ph0_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q5_1 gt 0.6
let code_1 = code_1 + bit * 4
let split = ph5_1 - ph1_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q6_1 gt 0.6
let code_1 = code_1 + bit * 2
let split = ph6_1 - ph2_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q7_1 gt 0.6
let code_1 = code_1 + bit * 1
let split = ph7_1 - ph3_1
let errors_1 = errors_1 + (abs(split) gt 0.05) * (bit ne (split gt 0))
echo "latches_1 = $&code_1"
echo "latch_errors_1 = $&errors_1"
let estimate_1 = (9.3 - 4 * td_ns) / (8 * td_ns) + 1
echo "ck0_estimate_1 = $&estimate_1"

* read the latches, and the frozen phases as the strobe starts, after pulse 3 (31.4 ns)
echo "reading pulse 3"
meas tran q0_3 find v(q0) at=310n
meas tran ph0_3 find v(xdut.ph0) when v(xdut.strobe)=0.3 rise=2
meas tran q1_3 find v(q1) at=310n
meas tran ph1_3 find v(xdut.ph1) when v(xdut.strobe)=0.3 rise=2
meas tran q2_3 find v(q2) at=310n
meas tran ph2_3 find v(xdut.ph2) when v(xdut.strobe)=0.3 rise=2
meas tran q3_3 find v(q3) at=310n
meas tran ph3_3 find v(xdut.ph3) when v(xdut.strobe)=0.3 rise=2
meas tran q4_3 find v(q4) at=310n
meas tran ph4_3 find v(xdut.ph4) when v(xdut.strobe)=0.3 rise=2
meas tran q5_3 find v(q5) at=310n
meas tran ph5_3 find v(xdut.ph5) when v(xdut.strobe)=0.3 rise=2
meas tran q6_3 find v(q6) at=310n
meas tran ph6_3 find v(xdut.ph6) when v(xdut.strobe)=0.3 rise=2
meas tran q7_3 find v(q7) at=310n
meas tran ph7_3 find v(xdut.ph7) when v(xdut.strobe)=0.3 rise=2
let code_3 = 0
let errors_3 = 0
let bit = q0_3 gt 0.6
let code_3 = code_3 + bit * 128
let split = ph0_3 - ph4_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q1_3 gt 0.6
let code_3 = code_3 + bit * 64
let split = ph1_3 - ph5_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q2_3 gt 0.6
let code_3 = code_3 + bit * 32
let split = ph2_3 - ph6_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q3_3 gt 0.6
let code_3 = code_3 + bit * 16
let split = ph3_3 - ph7_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q4_3 gt 0.6
let code_3 = code_3 + bit * 8
let split = ph4_3 - ph0_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q5_3 gt 0.6
let code_3 = code_3 + bit * 4
let split = ph5_3 - ph1_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q6_3 gt 0.6
let code_3 = code_3 + bit * 2
let split = ph6_3 - ph2_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q7_3 gt 0.6
let code_3 = code_3 + bit * 1
let split = ph7_3 - ph3_3
let errors_3 = errors_3 + (abs(split) gt 0.05) * (bit ne (split gt 0))
echo "latches_3 = $&code_3"
echo "latch_errors_3 = $&errors_3"
let estimate_3 = (31.4 - 4 * td_ns) / (8 * td_ns) + 1
echo "ck0_estimate_3 = $&estimate_3"

* read the latches, and the frozen phases as the strobe starts, after pulse 4 (55.6 ns)
echo "reading pulse 4"
meas tran q0_4 find v(q0) at=390n
meas tran ph0_4 find v(xdut.ph0) when v(xdut.strobe)=0.3 rise=3
meas tran q1_4 find v(q1) at=390n
meas tran ph1_4 find v(xdut.ph1) when v(xdut.strobe)=0.3 rise=3
meas tran q2_4 find v(q2) at=390n
meas tran ph2_4 find v(xdut.ph2) when v(xdut.strobe)=0.3 rise=3
meas tran q3_4 find v(q3) at=390n
meas tran ph3_4 find v(xdut.ph3) when v(xdut.strobe)=0.3 rise=3
meas tran q4_4 find v(q4) at=390n
meas tran ph4_4 find v(xdut.ph4) when v(xdut.strobe)=0.3 rise=3
meas tran q5_4 find v(q5) at=390n
meas tran ph5_4 find v(xdut.ph5) when v(xdut.strobe)=0.3 rise=3
meas tran q6_4 find v(q6) at=390n
meas tran ph6_4 find v(xdut.ph6) when v(xdut.strobe)=0.3 rise=3
meas tran q7_4 find v(q7) at=390n
meas tran ph7_4 find v(xdut.ph7) when v(xdut.strobe)=0.3 rise=3
let code_4 = 0
let errors_4 = 0
let bit = q0_4 gt 0.6
let code_4 = code_4 + bit * 128
let split = ph0_4 - ph4_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q1_4 gt 0.6
let code_4 = code_4 + bit * 64
let split = ph1_4 - ph5_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q2_4 gt 0.6
let code_4 = code_4 + bit * 32
let split = ph2_4 - ph6_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q3_4 gt 0.6
let code_4 = code_4 + bit * 16
let split = ph3_4 - ph7_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q4_4 gt 0.6
let code_4 = code_4 + bit * 8
let split = ph4_4 - ph0_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q5_4 gt 0.6
let code_4 = code_4 + bit * 4
let split = ph5_4 - ph1_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q6_4 gt 0.6
let code_4 = code_4 + bit * 2
let split = ph6_4 - ph2_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
let bit = q7_4 gt 0.6
let code_4 = code_4 + bit * 1
let split = ph7_4 - ph3_4
let errors_4 = errors_4 + (abs(split) gt 0.05) * (bit ne (split gt 0))
echo "latches_4 = $&code_4"
echo "latch_errors_4 = $&errors_4"
let estimate_4 = (55.6 - 4 * td_ns) / (8 * td_ns) + 1
echo "ck0_estimate_4 = $&estimate_4"

* count ck0 rising edges in each pulse window on a 20 ps grid
echo "counting ck0 edges"
let lock_errors = abs(locked_busy - ignored_busy) gt 0.6
linearize v(ck0)
let high = v(ck0) gt 0.6
let steps = high[501,1500] - high[500,1499]
let ck0_edges_1 = mean(steps gt 0.5) * length(steps)
echo "ck0_edges_1 = $&ck0_edges_1"
let steps = high[12001,13250] - high[12000,13249]
let ck0_edges_2 = mean(steps gt 0.5) * length(steps)
echo "ck0_edges_2 = $&ck0_edges_2"
let steps = high[13501,15500] - high[13500,15499]
let ck0_edges_3 = mean(steps gt 0.5) * length(steps)
echo "ck0_edges_3 = $&ck0_edges_3"
let steps = high[16251,19500] - high[16250,19499]
let ck0_edges_4 = mean(steps gt 0.5) * length(steps)
echo "ck0_edges_4 = $&ck0_edges_4"
.endc
.end
