* haapulsewidth quench slope: anode fall after a 3.0 V avalanche, bias and quench at the trim code

.param trim_code=3
.include spice/hpw_core.spice
.include spice/hpw_logic_power.spice
.include spice/hpw_macro.spice
.option method=gear reltol=1e-4 rshunt=1e12 itl4=100

vvdd vdd 0 pwl(0 0 10n {vdd})
vvddh vddh 0 pwl(0 0 10n {vddh})
xm anode vref enable trim2 trim1 trim0 0 en busy done wr
+ ck0 ck2 q0 q1 q2 q3 q4 q5 q6 q7 enl awake ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ vddl vddh vdd 0 hpw_macro

* Bench SPAD
cspad anode cathode 150f
rcathode cathode cathode_s 1k
vcathode cathode_s 0 20
savalanche anode vex_s trig 0 avalanche
.model avalanche sw vt=0.5 vh=0 ron=200 roff=1e12
cwire anode 0 30f
vvex vex_s 0 3.0
vtrig trig 0 pwl(0 0 400n 0 400.05n 1 400.5n 1 400.55n 0)

vvref vref_s 0 1.1
rvref vref_s vref 10k
venable enable_s 0 pwl(0 0 20n 0 20.1n {vdd})
renable enable_s enable 1k
vtrim2 trim2_s 0 {vdd*floor(trim_code/4)}
vtrim1 trim1_s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

.control
set num_threads=1
save v(anode)
tran 100p 500n 0 10n
meas tran t_high when v(anode)=2.9 fall=1 td=400n
meas tran t_low when v(anode)=1.15 fall=1 td=400n
let slope_v_per_ns = 1.75e-9 / (t_low - t_high)
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "deck_done = 1"
.endc
.end
