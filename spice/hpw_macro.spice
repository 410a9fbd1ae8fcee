* haapulsewidth analog macro
* The leaf blocks (hpw_bias, hpw_quench, hpw_comparator, hpw_ring, hpw_latch,
* hpw_logic_power) come from their own files; include spice/hpw_core.spice and
* spice/hpw_logic_power.spice before this one.

.subckt hpw_macro anode vref enable trim2 trim1 trim0 arm en busy done wr
+ ck0 ck2 q0 q1 q2 q3 q4 q5 q6 q7 enl awake ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ vddl vddh vdd vss

* Buffer the enable pin for the analog blocks
xpe1 enb enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xne1 enb enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xpe2 ena enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xne2 ena enb vss vss sg13_lv_nmos w=0.6u l=0.13u

* Buffer arm from the logic
xpa1 armb arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna1 armb arm vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa2 arma armb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xna2 arma armb vss vss sg13_lv_nmos w=0.6u l=0.13u

* Blocks
xbias ena trim2 trim1 trim0 iq icmp iring vddh vdd vss hpw_bias
xquench anode iq ena vddh vdd vss hpw_quench
xcomp anode vref en icmp ena vddh vdd vss hpw_comparator
xcore en arma iring q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck2 busy done wr vdd vss hpw_core
xpower ena enb vddl enl arm awake ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss hpw_logic_power

* Estimate wire loads between blocks
cw_anode anode vss 5f
cw_en en vss 5f
cw_ena ena vss 10f
cw_arm arma vss 5f
cw_iq iq vss 10f
cw_icmp icmp vss 10f
cw_iring iring vss 10f

.ends hpw_macro
