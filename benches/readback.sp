* haapulsewidth readback: codes for excess bias 1.5 to 3.0 V in 0.25 V steps at one temperature

.param trim_code=3
.include benches/macro_bench.inc

* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})

* Excess bias steps between avalanches
vvex vex_s 0 pwl(0 1.5
+ 693n 1.50 703n 1.75
+ 847n 1.75 857n 2.00
+ 1006n 2.00 1016n 2.25
+ 1176n 2.25 1186n 2.50
+ 1356n 2.50 1366n 2.75
+ 1545n 2.75 1555n 3.00)

* One avalanche a slot, off the clock grid
* Each slot is the widest EN at ss_cold plus 120 ns for the write, two clk edges
* of the synchroniser, the acknowledge and the re-arming after it.
vtrig trig 0 pwl(0 0
+ 600.30n 0 600.35n 1 600.80n 1 600.85n 0
+ 745.67n 0 745.72n 1 746.17n 1 746.22n 0
+ 895.04n 0 895.09n 1 895.54n 1 895.59n 0
+ 1055.41n 0 1055.46n 1 1055.91n 1 1055.96n 0
+ 1225.78n 0 1225.83n 1 1226.28n 1 1226.33n 0
+ 1405.15n 0 1405.20n 1 1405.65n 1 1405.70n 0
+ 1595.52n 0 1595.57n 1 1596.02n 1 1596.07n 0)
vack ack_s 0 pwl(0 0
+ 668n 0 668.1n {vdd} 688n {vdd} 688.1n 0
+ 822n 0 822.1n {vdd} 842n {vdd} 842.1n 0
+ 981n 0 981.1n {vdd} 1001n {vdd} 1001.1n 0
+ 1151n 0 1151.1n {vdd} 1171n {vdd} 1171.1n 0
+ 1331n 0 1331.1n {vdd} 1351n {vdd} 1351.1n 0
+ 1520n 0 1520.1n {vdd} 1540n {vdd} 1540.1n 0)

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
option temp=27
save v(en) v(ready) v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 100p 1725n 0 10n
let half = vecmax(v(vdd)) / 2
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)

* Code and EN width of each avalanche
compose starts values 595.3e-9 740.7e-9 890.0e-9 1050.4e-9 1220.8e-9 1400.2e-9 1590.5e-9
let k = 1
while k <= 7
  let start = starts[k - 1]
  let t_ready = -1
  meas tran t_ready when v(ready)=$&half rise=1 td=$&start
  let t_code = t_ready + 2e-9
  meas tran code find codev at=$&t_code
  let en_width = -1
  meas tran en_width trig v(en) val=$&half rise=1 td=$&start targ v(en) val=$&half fall=1 td=$&start
  echo "step_code_$&k = $&code"
  echo "step_en_width_$&k = $&en_width"
  let k = k + 1
end
echo "deck_done = 1"
.endc
.end
