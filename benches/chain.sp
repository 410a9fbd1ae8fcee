* haapulsewidth chain: wake, three avalanches, afterpulses, a long wait and an overrange pulse

.param trim_code=3
.include benches/macro_bench.inc

* 50 MHz clock, paused during the 100 us wait (80 periods, then again from 101305 ns)
vclk clk_s clk_m pulse(0 {vdd} 5n 100p 100p 9.9n 20n 80)
vclk_late clk_m 0 pulse(0 {vdd} 101305n 100p 100p 9.9n 20n)

* Wake
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})

* Excess bias for each avalanche
vvex vex_s 0 pwl(0 1.5 880n 1.5 890n 2.25 1130n 2.25 1140n 3.0 1370n 3.0 1380n 1.5
+ 101600n 1.5 101610n 3.0)

* Avalanches: 1.5 V at 650 ns with afterpulses, 2.25 V, 3.0 V, 1.5 V 1 ns after the
* core is armed again (at the clk edge of 1385 ns), 1.5 V after 100 us, and a 276 ns
* pulse (switch held 220 ns), overrange wherever the stage delay is below 269 ps
vtrig trig 0 pwl(0 0
+ 650.0n 0 650.05n 1 650.5n 1 650.55n 0
+ 661.5n 0 661.55n 1 662.0n 1 662.05n 0
+ 674.5n 0 674.55n 1 675.0n 1 675.05n 0
+ 694.5n 0 694.55n 1 695.0n 1 695.05n 0
+ 729.5n 0 729.55n 1 730.0n 1 730.05n 0
+ 900.3n 0 900.35n 1 900.8n 1 900.85n 0
+ 1150.7n 0 1150.75n 1 1151.2n 1 1151.25n 0
+ 1386.2n 0 1386.25n 1 1386.7n 1 1386.75n 0
+ 101400.9n 0 101400.95n 1 101401.4n 1 101401.45n 0
+ 101650.2n 0 101650.25n 1 101870.2n 1 101870.25n 0)

* Acknowledge each result
vack ack_s 0 pwl(0 0 800n 0 800.1n {vdd} 840n {vdd} 840.1n 0
+ 1040n 0 1040.1n {vdd} 1080n {vdd} 1080.1n 0
+ 1320n 0 1320.1n {vdd} 1360n {vdd} 1360.1n 0
+ 1500n 0 1500.1n {vdd} 1540n {vdd} 1540.1n 0
+ 101560n 0 101560.1n {vdd} 101600n {vdd} 101600.1n 0)

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
save v(en) v(ready) v(awake) v(arm) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xm.xcore.ph0) v(xm.xcore.ph4) v(vdd) v(anode)
* Let the step grow to 200 ns while the clock is paused
tran 100p 102040n 0 200n
let half = vecmax(v(vdd)) / 2
let dph0 = v(xm.xcore.ph0) - v(xm.xcore.ph4)

* Widths at the comparator output
meas tran width_1 trig v(en) val=$&half rise=1 td=640n targ v(en) val=$&half fall=1 td=640n
meas tran width_2 trig v(en) val=$&half rise=1 td=895n targ v(en) val=$&half fall=1 td=895n
meas tran width_3 trig v(en) val=$&half rise=1 td=1145n targ v(en) val=$&half fall=1 td=1145n
meas tran width_q trig v(en) val=$&half rise=1 td=1380n targ v(en) val=$&half fall=1 td=1380n
meas tran width_4 trig v(en) val=$&half rise=1 td=101395n targ v(en) val=$&half fall=1 td=101395n
meas tran width_5 trig v(en) val=$&half rise=1 td=101645n targ v(en) val=$&half fall=1 td=101645n

* Ring stage delay over 10 periods of the 3.0 V conversion
meas tran ring_a when dph0=0 rise=2 td=1150n
meas tran ring_b when dph0=0 rise=12 td=1150n
let stage_delay = (ring_b - ring_a) / 80
echo "stage_delay = $&stage_delay"

* Ready edges and codes
let high = v(ready) gt half
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let ready_edges = mean(rising) * (points - 1)
echo "ready_edges = $&ready_edges"
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)
meas tran awake_at when v(awake)=$&half rise=1
meas tran ready_1 when v(ready)=$&half rise=1 td=640n
meas tran ready_2 when v(ready)=$&half rise=1 td=895n
meas tran ready_3 when v(ready)=$&half rise=1 td=1145n
meas tran ready_q when v(ready)=$&half rise=1 td=1380n
meas tran ready_4 when v(ready)=$&half rise=1 td=101395n
meas tran ready_5 when v(ready)=$&half rise=1 td=101645n
let t1 = ready_1 + 2e-9
let t2 = ready_2 + 2e-9
let t3 = ready_3 + 2e-9
let tq = ready_q + 2e-9
let t4 = ready_4 + 2e-9
let t5 = ready_5 + 2e-9
meas tran code_1 find codev at=$&t1
meas tran code_2 find codev at=$&t2
meas tran code_3 find codev at=$&t3
meas tran code_q find codev at=$&tq
meas tran code_4 find codev at=$&t4
meas tran code_5 find codev at=$&t5

* Afterpulses must leave the first result alone until the ack
meas tran code_held find codev at=795n
meas tran ready_held min v(ready) from=$&t1 to=799n

* Ready must fall at the ack before the avalanche at arming
meas tran ready_gap min v(ready) from=1321n to=1386n

echo "half_vdd = $&half"
echo "deck_done = 1"
.endc
.end
