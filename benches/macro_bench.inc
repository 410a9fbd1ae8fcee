* Whole-circuit bench parts
* A deck that includes this defines the sources clk_s, vex_s (excess bias),
* trig (avalanche switch, 1 V closes it), enable_s, ack_s and rst_s, and the
* parameter trim_code. The logic runs as RTL in Icarus through d_cosim.

.include spice/hpw_core.spice
.include spice/hpw_logic_power.spice
.include spice/hpw_macro.spice

.option method=gear reltol=1e-4
* A frozen ring leaves nodes with no DC path; rshunt puts 1 Tohm from every node
* to ground (1 pA at 1 V), which the solver needs to step through the freeze.
.option rshunt=1e12 itl4=100

* Supplies, ramped in 10 ns so that the transient starts from an all-zero state
vvdd vdd 0 pwl(0 0 10n {vdd})
vvddh vddh 0 pwl(0 0 10n {vddh})

* Macro
xm anode vref enable trim2 trim1 trim0 arm en busy done wr
+ ck0 ck2 q0 q1 q2 q3 q4 q5 q6 q7 enl awake ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ vddl vddh vdd 0 hpw_macro

* Bench SPAD: 150 fF to a cathode held through 1 kohm, 200 ohm avalanche switch
cspad anode cathode 150f
rcathode cathode cathode_s 1k
vcathode cathode_s 0 20
savalanche anode vex_s trig 0 avalanche
.model avalanche sw vt=0.5 vh=0 ron=200 roff=1e12
cwire anode 0 30f

* VREF from the chip
vvref vref_s 0 1.1
rvref vref_s vref 10k

* Digital inputs through 1 kohm with 100 ps edges
rclk clk_s clk 1k
cclk clk 0 2f
rrst rst_s rst_n 1k
crst rst_n 0 2f
renable enable_s enable 1k
rack ack_s ack 1k
cack ack 0 2f
vtrim2 trim2_s 0 {vdd*floor(trim_code/4)}
vtrim1 trim1_s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* Logic: hpw_ctrl in Icarus, bridges with 20 ps delays
* Its enable input takes enl from the supply switch, which rises after vddl.
abridge_in [clk rst_n enl ack en ck0 ck2 busy wr q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_clk d_rst_n d_enable d_ack d_en d_ck0 d_ck2 d_busy d_wr d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
actrl [d_clk d_rst_n d_enable d_ack d_en d_ck0 d_ck2 d_busy d_wr d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_arm d_awake d_ready d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] hpw_ctrl
.model hpw_ctrl d_cosim simulation="ivlng" lib_args=["libvvp", "/usr/local/lib/ngspice/ivlng"]
+ sim_args=["$ROOT/build/rtl/hpw_ctrl"] delay=20e-12
abridge_out [d_arm d_awake d_ready d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [arm awake ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
