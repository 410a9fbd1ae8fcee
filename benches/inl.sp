* haapulsewidth INL: anode-like pulses of 4 to 64 ns through the comparator, phase read at the freeze

.param trim_code=3
.param quench_slope=0.0325
.include benches/macro_bench.inc

* Pulse shape: 0.3 ns rise to vtop, flat top, fall at the quench slope (V/ns)
.param vtop=1.2 vref_level=1.1
.param w1=4.1 w2=12.7 w3=21.3 w4=29.9 w5=38.6 w6=47.2 w7=55.8 w8=63.9
.param above_rise={0.3*(1-vref_level/vtop)} above_fall={(vtop-vref_level)/quench_slope}

* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})
vvex vex_s 0 0
vtrig trig 0 0
* One pulse a slot, 15 ns after the clk edge that arms the core
* Each acknowledge starts 5 ns after the clk edge at which ready rises for the
* latest write over the corners (9 ns after the pulse ends, at ss_cold), or an edge
* later where that write comes within 4 ns of an edge.
vpulse anode_s 0 pwl(0 0
+ 600.0n 0 {600.0n+0.3n} {vtop} {600.0n+0.3n+(w1-above_rise-above_fall)*1n} {vtop}
+ {600.0n+0.3n+(w1-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {600.0n+1.3n+(w1-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0
+ 700.0n 0 {700.0n+0.3n} {vtop} {700.0n+0.3n+(w2-above_rise-above_fall)*1n} {vtop}
+ {700.0n+0.3n+(w2-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {700.0n+1.3n+(w2-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0
+ 820.0n 0 {820.0n+0.3n} {vtop} {820.0n+0.3n+(w3-above_rise-above_fall)*1n} {vtop}
+ {820.0n+0.3n+(w3-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {820.0n+1.3n+(w3-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0
+ 940.0n 0 {940.0n+0.3n} {vtop} {940.0n+0.3n+(w4-above_rise-above_fall)*1n} {vtop}
+ {940.0n+0.3n+(w4-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {940.0n+1.3n+(w4-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0
+ 1060.0n 0 {1060.0n+0.3n} {vtop} {1060.0n+0.3n+(w5-above_rise-above_fall)*1n} {vtop}
+ {1060.0n+0.3n+(w5-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {1060.0n+1.3n+(w5-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0
+ 1200.0n 0 {1200.0n+0.3n} {vtop} {1200.0n+0.3n+(w6-above_rise-above_fall)*1n} {vtop}
+ {1200.0n+0.3n+(w6-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {1200.0n+1.3n+(w6-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0
+ 1340.0n 0 {1340.0n+0.3n} {vtop} {1340.0n+0.3n+(w7-above_rise-above_fall)*1n} {vtop}
+ {1340.0n+0.3n+(w7-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {1340.0n+1.3n+(w7-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0
+ 1500.0n 0 {1500.0n+0.3n} {vtop} {1500.0n+0.3n+(w8-above_rise-above_fall)*1n} {vtop}
+ {1500.0n+0.3n+(w8-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0.5 {1500.0n+1.3n+(w8-above_rise-above_fall)*1n+(vtop-0.5)/quench_slope*1n} 0)
rpulse anode_s anode 100
vack ack_s 0 pwl(0 0
+ 650.0n 0 650.1n {vdd} 660.0n {vdd} 660.1n 0
+ 770.0n 0 770.1n {vdd} 780.0n {vdd} 780.1n 0
+ 890.0n 0 890.1n {vdd} 900.0n {vdd} 900.1n 0
+ 1010.0n 0 1010.1n {vdd} 1020.0n {vdd} 1020.1n 0
+ 1150.0n 0 1150.1n {vdd} 1160.0n {vdd} 1160.1n 0
+ 1290.0n 0 1290.1n {vdd} 1300.0n {vdd} 1300.1n 0
+ 1450.0n 0 1450.1n {vdd} 1460.0n {vdd} 1460.1n 0)

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
save v(en) v(done) v(ready) v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xm.xcore.ph0) v(xm.xcore.ph1) v(xm.xcore.ph2) v(xm.xcore.ph3)
+ v(xm.xcore.ph4) v(xm.xcore.ph5) v(xm.xcore.ph6) v(xm.xcore.ph7)
tran 100p 1610n 0 10n
let half = vecmax(v(vdd)) / 2
let codev = (v(c9) gt half)*512 + (v(c8) gt half)*256 + (v(c7) gt half)*128 + (v(c6) gt half)*64
+ + (v(c5) gt half)*32 + (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4
+ + (v(c1) gt half)*2 + (v(c0) gt half)
let d0 = v(xm.xcore.ph0) - v(xm.xcore.ph4)
let d1 = v(xm.xcore.ph1) - v(xm.xcore.ph5)
let d2 = v(xm.xcore.ph2) - v(xm.xcore.ph6)
let d3 = v(xm.xcore.ph3) - v(xm.xcore.ph7)

* Each conversion: freeze time, pair differences, code, EN width
compose starts values 595e-9 695e-9 815e-9 935e-9 1055e-9 1195e-9 1335e-9 1495e-9
let k = 1
while k <= 8
  let start = starts[k - 1]
  let t_done = -1
  meas tran t_done when v(done)=$&half rise=1 td=$&start
  let t_read = t_done + 1.5e-9
  meas tran p0 find d0 at=$&t_read
  meas tran p1 find d1 at=$&t_read
  meas tran p2 find d2 at=$&t_read
  meas tran p3 find d3 at=$&t_read
  let t_ready = -1
  meas tran t_ready when v(ready)=$&half rise=1 td=$&start
  let t_code = t_ready + 2e-9
  meas tran code find codev at=$&t_code
  let en_width = -1
  meas tran en_width trig v(en) val=$&half rise=1 td=$&start targ v(en) val=$&half fall=1 td=$&start
  echo "pulse_d0_$&k = $&p0"
  echo "pulse_d1_$&k = $&p1"
  echo "pulse_d2_$&k = $&p2"
  echo "pulse_d3_$&k = $&p3"
  echo "pulse_code_$&k = $&code"
  echo "pulse_en_width_$&k = $&en_width"
  echo "pulse_done_$&k = $&t_done"
  let k = k + 1
end
* Ring stage delay over 10 periods of the last pulse
meas tran ring_a when d0=0 rise=2 td=1495e-9
meas tran ring_b when d0=0 rise=12 td=1495e-9
let stage_delay = (ring_b - ring_a) / 80
echo "stage_delay = $&stage_delay"
let swing = vecmax(v(vdd))
echo "swing = $&swing"
echo "deck_done = 1"
.endc
.end
