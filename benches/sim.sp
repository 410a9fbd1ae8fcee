* haapulsewidth short run: codes for avalanches at 1.5, 2.25 and 3.0 V excess bias

.param trim_code=3
.include benches/macro_bench.inc

* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})

* Excess bias steps between avalanches
vvex vex_s 0 pwl(0 1.5 693n 1.5 703n 2.25 867n 2.25 877n 3.0)

* One avalanche a slot, each the widest EN at ss_cold plus 120 ns
vtrig trig 0 pwl(0 0
+ 600.30n 0 600.35n 1 600.80n 1 600.85n 0
+ 745.67n 0 745.72n 1 746.17n 1 746.22n 0
+ 920.04n 0 920.09n 1 920.54n 1 920.59n 0)
vack ack_s 0 pwl(0 0
+ 668n 0 668.1n {vdd} 688n {vdd} 688.1n 0
+ 842n 0 842.1n {vdd} 862n {vdd} 862.1n 0)

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
save v(en) v(ready) v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 100p 1045n 0 10n
let half = vecmax(v(vdd)) / 2
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)

* Code and EN width of each avalanche
compose starts values 595.3e-9 740.7e-9 915.0e-9
let k = 1
while k <= 3
  let start = starts[k - 1]
  let t_ready = -1
  meas tran t_ready when v(ready)=$&half rise=1 td=$&start
  let t_code = t_ready + 2e-9
  meas tran code find codev at=$&t_code
  let en_width = -1
  meas tran en_width trig v(en) val=$&half rise=1 td=$&start targ v(en) val=$&half fall=1 td=$&start
  echo "code_$&k = $&code"
  echo "en_width_$&k = $&en_width"
  let k = k + 1
end
echo "deck_done = 1"
.endc
.end
