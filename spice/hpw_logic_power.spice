* haapulsewidth logic supply switch

.subckt hpw_logic_power ena enb vddl enl arm awake ready
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss

* Drive the header gate
xpg hgate ena vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xng hgate ena vss vss sg13_lv_nmos w=1u l=0.13u

* Header and decoupling
* L = 0.3 um leaks a quarter of what minimum length does for the same
* on-resistance (0.4 nA/um at ff and 85 C, 5.4 kohm um at ss and -20 C). 100 um
* gives 54 ohm, so the counter's estimated 0.1 mA at the ring rate drops 5 mV.
xhdr vddl hgate vdd vdd sg13_lv_pmos w=100u l=0.3u
* 2.4 pF is about twenty times the estimated 0.1 pF that the counter and its
* clock buffers switch in one ring period, so a period moves vddl by 50 mV at most.
xdec vddl vss cap_cmim w=40u l=40u

* Sense vddl
* The pull-up is about 25 times stronger than the long pull-down, so vdown
* falls only once vddl has passed 95% of VDD. The ena device keeps the sense
* free of current in power-down, when vddl floats.
xps vdown vddl vdd vdd sg13_lv_pmos w=1u l=0.13u
xns vdown vddl vsense vss sg13_lv_nmos w=0.3u l=1u
xnse vsense ena vss vss sg13_lv_nmos w=0.3u l=0.13u

* Delay the sense
* 10 kohm and 0.15 pF add about 1 ns to the sense's own margin of about 1 ns.
xrs vdown vslow vss rppd w=0.5u l=19u
xcs vslow vss cap_cmim w=10u l=10u

* Gate the enable
xpn1 nor_mid vslow vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn2 enlp enb nor_mid vdd sg13_lv_pmos w=1u l=0.13u
xnn1 enlp vslow vss vss sg13_lv_nmos w=0.3u l=0.13u
xnn2 enlp enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpb1 enlb enlp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnb1 enlb enlp vss vss sg13_lv_nmos w=0.3u l=0.13u
xpb2 enl enlb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnb2 enl enlb vss vss sg13_lv_nmos w=0.6u l=0.13u

* Clamp the outputs while the logic is disabled
* Minimum devices suffice because they only hold the nets against leakage. Their
* gates follow enl, so the outputs stay clamped until the logic sits in reset.
xca arm enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcw awake enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcr ready enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc9 c9 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc8 c8 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc7 c7 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc6 c6 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc5 c5 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4 c4 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3 c3 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2 c2 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1 c1 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc0 c0 enlb vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends hpw_logic_power
