* haapulsewidth wake: release to first code, enable dropped mid-pulse, release with the anode at Vex

.param trim_code=3
.include benches/macro_bench.inc

* Power-down until 190 ns, dropped at 920 ns during a pulse, released at 1050 ns
* Each release comes at least 15 ns before a clk edge, so that the logic's
* enable, which follows vddl by up to about 8 ns, meets that edge and the core
* is armed at the edge the avalanches below are aimed at.
* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
venable enable_s 0 pwl(0 0 190n 0 190.1n {vdd} 920n {vdd} 920.1n 0 1050n 0 1050.1n {vdd})

* Avalanches at 3.0 V: one in the wake timer, one 1 ns after the core is armed (clk edge
* of 725 ns), one cut by power-down, one in power-down, and one 1 ns after arming again
* (clk edge of 1585 ns)
vvex vex_s 0 3.0
vtrig trig 0 pwl(0 0
+ 500.3n 0 500.35n 1 500.8n 1 500.85n 0
+ 726.3n 0 726.35n 1 726.8n 1 726.85n 0
+ 900.1n 0 900.15n 1 900.6n 1 900.65n 0
+ 1000.7n 0 1000.75n 1 1001.2n 1 1001.25n 0
+ 1586.3n 0 1586.35n 1 1586.8n 1 1586.85n 0)

* Acknowledge the first result
vack ack_s 0 pwl(0 0 850n 0 850.1n {vdd} 870n {vdd} 870.1n 0)

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
save v(enable) v(arm) v(en) v(ready) v(awake) v(anode) v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 100p 1720n 0 10n
* Keep the sequence for the datasheet's plot
wrdata wake_waves v(enable) v(arm) v(awake) v(en) v(ready) v(anode)
let half = vecmax(v(vdd)) / 2
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)

* First release
meas tran ready_1 when v(ready)=$&half rise=1 td=190n
let wake_1 = ready_1 - 190e-9
echo "wake_1 = $&wake_1"
let t1 = ready_1 + 2e-9
meas tran code_1 find codev at=$&t1

* Enable dropped during the pulse: no result may appear
meas tran ready_dropped max v(ready) from=880n to=1640n
meas tran anode_at_release find v(anode) at=1050n

* Second release with the anode high
meas tran ready_2 when v(ready)=$&half rise=1 td=1050n
let wake_2 = ready_2 - 1050e-9
echo "wake_2 = $&wake_2"
let t2 = ready_2 + 2e-9
meas tran code_2 find codev at=$&t2
meas tran awake_1 max v(awake) from=700n to=900n
meas tran awake_2 max v(awake) from=1600n to=1720n
meas tran ready_in_timer max v(ready) from=190n to=720n

echo "half_vdd = $&half"
echo "deck_done = 1"
.endc
.end
