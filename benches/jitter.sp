hpw_comparator timing jitter estimate from .noise, at the corner's slope and stage delay

* options
.option reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* bench bias current
iicmp 0 icmp 5u

* enable
venable en 0 {vdd}

* reference through 10 kohm
vref ref_source 0 1.1
rref ref_source inm 10k

* anode held at the crossing, set in control
vanode anode_source 0 dc 1.1 ac 1
ranode anode_source inp 200
canode inp 0 195f

* device under test
x1 inp inm out icmp en vddh vdd 0 hpw_comparator

* core input load
xloadn load out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloadp load out vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_load out 0 5f

* quench slope with the bench SPAD and a 5 uA bench current
* Slope and stage delay both scale with the bias current, so their product, and
* the jitter in LSB, does not depend on where the trim leaves the current.
iiq 0 iq 5u
xquench spad iq en vddh vdd 0 hpw_quench
vbreak cathode_source 0 20
rcathode cathode_source cathode 1k
cspad cathode spad 150f
cwire spad 0 35f
vexcess excess 0 3.0
vavalanche avalanche 0 pwl(0 0 5n 0 5.05n 1 5.5n 1 5.55n 0)
savalanche spad excess avalanche 0 switch
.model switch sw vt=0.5 vh=0 ron=200 roff=1e12

* ring stage delay with a 5 uA bench current
iring 0 iring 5u
* arm after a reset, so the core's flags start cleared
varm arm 0 pwl(0 0 1n 0 1.1n {vdd})
vrun runsource 0 pwl(0 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0)
rrun runsource run 1k
xcore run arm iring q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck2 busy done wr vdd 0 hpw_core
cck0 ck0 0 5f
cck2 ck2 0 5f

* control
.control
set num_threads=1

* take the corner's quench slope and stage delay
save v(spad) v(xcore.ph0) v(xcore.ph4)
tran 20p 80n 0 200p
meas tran t_high when v(spad)=2.9 fall=1 td=5n
meas tran t_low when v(spad)=1.15 fall=1 td=5n
let pair = v(xcore.ph0) - v(xcore.ph4)
meas tran ring_start when pair=0 rise=1 td=6n
meas tran ring_stop when pair=0 rise=4 td=6n
let slope = 1.75 / (t_low - t_high)
let stage_delay = (ring_stop - ring_start) / 24
let slope_v_per_ns = slope * 1e-9
let stage_delay_ps = stage_delay * 1e12
set slope = "$&slope"
set stage_delay = "$&stage_delay"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "stage_delay_ps = $&stage_delay_ps"
delete all

* find the balance point, where no current flows in the feedback resistor
dc vanode 1.05 1.15 0.2m
meas dc coarse when v(x1.t1)=v(x1.o1)
let low = coarse - 1m
let high = coarse + 1m
dc vanode $&low $&high 2u
meas dc trip when v(x1.t1)=v(x1.o1)
let offset_mv = (trip - 1.1)*1e3
set offset = "$&offset_mv"
alter vanode dc = $&trip

* gain to the transimpedance output
ac dec 10 1k 10G
meas ac gain_low find vm(x1.t1) at=10k
meas ac bandwidth when vm(x1.t1)=gain_low/sqrt(2) fall=1
let bandwidth_mhz = bandwidth/1e6
set gain = "$&gain_low"
set band = "$&bandwidth_mhz"

* integrate the output noise, then refer it to the input
noise v(x1.t1) vanode dec 20 1k 100G
let noise_v = onoise_total/$gain
let noise_uv = noise_v*1e6
let rms_lsb = noise_v / $slope / $stage_delay
echo "offset_mv = $offset"
echo "gain = $gain"
echo "bandwidth_mhz = $band"
echo "noise_uv = $&noise_uv"
echo "rms_lsb = $&rms_lsb"
.endc

.end
