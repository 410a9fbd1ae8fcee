* haapulsewidth model agreement: codes of the whole circuit at excess biases off the LSB grid

.param trim_code=3
.include benches/macro_bench.inc

* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})

* Excess biases of up to three avalanches, and the slots after the first two
* The bench runs this deck three times, side by side: with the excess biases
* split between two runs, and once with a single avalanche whose switch stays
* closed for hold1, which keeps EN high near the full scale.
.param vex1=1.53 vex2=1.91 vex3=2.98 slot1=121.4n slot2=133.1n count=3 hold1=0.45n tail=110n
.csparam slot1={slot1} slot2={slot2} count={count} tail={tail}

* Excess bias steps, 60 ns ahead of the next avalanche
vvex vex_s 0 pwl(0 {vex1} {540.3n+slot1} {vex1} {541.3n+slot1} {vex2}
+ {540.3n+slot1+slot2} {vex2} {541.3n+slot1+slot2} {vex3})

* One avalanche a slot, each slot the EN width at tt plus 110 ns
* The host acknowledges as soon as ready rises, so the logic re-arms two clock
* cycles after ready. The third avalanche closes the switch only where count is 3.
vtrig trig 0 pwl(0 0
+ 600.3n 0 600.35n 1 {600.35n+hold1} 1 {600.4n+hold1} 0
+ {600.3n+slot1} 0 {600.35n+slot1} 1 {600.8n+slot1} 1 {600.85n+slot1} 0
+ {600.3n+slot1+slot2} 0 {600.35n+slot1+slot2} {count-2} {600.8n+slot1+slot2} {count-2}
+ {600.85n+slot1+slot2} 0)
ehost ack_s 0 ready 0 1

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
save v(en) v(ready) v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* Run for tail past the last avalanche
let stop = 600.3e-9 + tail + (count gt 1) * slot1 + (count gt 2) * slot2
tran 100p $&stop 0 10n
let half = vecmax(v(vdd)) / 2
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)

* Code and EN width of each avalanche
let starts = vector(3) * 0 + 595.3e-9
let starts[1] = 595.3e-9 + slot1
let starts[2] = 595.3e-9 + slot1 + slot2
let k = 1
while k <= count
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
