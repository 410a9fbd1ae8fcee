* haapulsewidth model agreement: codes of the whole circuit at excess biases off the LSB grid

.param trim_code=3
.include benches/macro_bench.inc

* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})

* Excess bias steps between avalanches
vvex vex_s 0 pwl(0 1.53 632n 1.53 633n 1.91 765n 1.91 766n 2.29 909n 2.29 910n 2.66 1065n 2.66 1066n 2.98)

* One avalanche a slot, each the EN width at tt plus 110 ns
* The host acknowledges as soon as ready rises, so the logic re-arms two clock
* cycles after ready.
vtrig trig 0 pwl(0 0
+ 600.3n 0 600.35n 1 600.8n 1 600.85n 0
+ 721.7n 0 721.75n 1 722.2n 1 722.25n 0
+ 854.8n 0 854.85n 1 855.3n 1 855.35n 0
+ 999.4n 0 999.45n 1 999.9n 1 999.95n 0
+ 1155.4n 0 1155.45n 1 1155.9n 1 1155.95n 0)
ehost ack_s 0 ready 0 1

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
save v(en) v(ready) v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 100p 1266n 0 10n
let half = vecmax(v(vdd)) / 2
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)

* Code and EN width of each avalanche
compose starts values 595.3e-9 716.7e-9 849.8e-9 994.4e-9 1150.4e-9
let k = 1
while k <= 5
  let start = starts[k - 1]
  meas tran t_ready when v(ready)=$&half rise=1 td=$&start
  let t_code = t_ready + 2e-9
  meas tran code find codev at=$&t_code
  meas tran en_width trig v(en) val=$&half rise=1 td=$&start targ v(en) val=$&half fall=1 td=$&start
  echo "code_$&k = $&code"
  echo "en_width_$&k = $&en_width"
  let k = k + 1
end
echo "deck_done = 1"
.endc
.end
