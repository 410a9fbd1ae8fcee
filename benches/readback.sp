* haapulsewidth readback: codes for excess bias 1.5 to 3.0 V in 0.25 V steps at one temperature

.param trim_code=3
.include benches/macro_bench.inc

* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})

* Excess bias steps, each during the acknowledge of the code before
vvex vex_s 0 pwl(0 1.5
+ 650n 1.50 660n 1.75
+ 770n 1.75 780n 2.00
+ 890n 2.00 900n 2.25
+ 1030n 2.25 1040n 2.50
+ 1170n 2.50 1180n 2.75
+ 1310n 2.75 1320n 3.00)

* One avalanche a slot, 15.3 ns after the clk edge that arms the core
* Each acknowledge starts 5 ns after the clk edge at which ready rises for the
* latest write over the corners and temperatures (widest EN, at ss_cold and
* -20 C, plus 8.5 ns), or an edge later where that write comes within 4 ns of an
* edge. The core is armed again at the second clk edge after the acknowledge.
vtrig trig 0 pwl(0 0
+ 600.30n 0 600.35n 1 600.80n 1 600.85n 0
+ 700.30n 0 700.35n 1 700.80n 1 700.85n 0
+ 820.30n 0 820.35n 1 820.80n 1 820.85n 0
+ 940.30n 0 940.35n 1 940.80n 1 940.85n 0
+ 1080.30n 0 1080.35n 1 1080.80n 1 1080.85n 0
+ 1220.30n 0 1220.35n 1 1220.80n 1 1220.85n 0
+ 1360.30n 0 1360.35n 1 1360.80n 1 1360.85n 0)
vack ack_s 0 pwl(0 0
+ 650n 0 650.1n {vdd} 660n {vdd} 660.1n 0
+ 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0
+ 890n 0 890.1n {vdd} 900n {vdd} 900.1n 0
+ 1030n 0 1030.1n {vdd} 1040n {vdd} 1040.1n 0
+ 1170n 0 1170.1n {vdd} 1180n {vdd} 1180.1n 0
+ 1310n 0 1310.1n {vdd} 1320n {vdd} 1320.1n 0)

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
option temp=27
save v(en) v(ready) v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 100p 1470n 0 10n
let half = vecmax(v(vdd)) / 2
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)

* Code and EN width of each avalanche
compose starts values 595.3e-9 695.3e-9 815.3e-9 935.3e-9 1075.3e-9 1215.3e-9 1355.3e-9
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
