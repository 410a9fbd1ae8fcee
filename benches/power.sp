* haapulsewidth power: analog power from both supplies during a 3.0 V conversion

.param trim_code=3
.include benches/macro_bench.inc

* 50 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
* Release 15 ns before a clk edge, which the logic's enable meets after vddl is up
venable enable_s 0 pwl(0 0 50n 0 50.1n {vdd})
vvex vex_s 0 3.0
vtrig trig 0 pwl(0 0 600.3n 0 600.35n 1 600.8n 1 600.85n 0)
vack ack_s 0 0

.control
set num_threads=1
* Keep the analog time-step control that XSPICE parts would otherwise tighten
set xtrtol=7
save v(en) v(vdd) v(vddh) i(vvdd) i(vvddh)
tran 100p 700n 0 10n
let half = vecmax(v(vdd)) / 2
let power = -(v(vdd) * i(vvdd) + v(vddh) * i(vvddh))
meas tran en_rise when v(en)=$&half rise=1 td=590n
meas tran en_fall when v(en)=$&half fall=1 td=590n
meas tran power_avg avg power from=$&en_rise to=$&en_fall
meas tran power_idle avg power from=500n to=590n
let analog_mw = power_avg * 1e3
let idle_mw = power_idle * 1e3
echo "analog_mw = $&analog_mw"
echo "idle_mw = $&idle_mw"
echo "deck_done = 1"
.endc
.end
