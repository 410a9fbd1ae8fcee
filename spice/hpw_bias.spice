* hpw_bias beta-multiplier reference

.subckt hpw_bias en trim2 trim1 trim0 iq icmp iring vddh vdd vss

* enable inverter
* The cap keeps enb near ground while vddh ramps with vdd absent, when the
* inverter holds nothing and the shifter's gates couple into enb.
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xcenb enb vss cap_cmim w=6u l=6u

* cascoded level shifter
* The PMOS cascodes on vpc stop enh and lsa about a threshold above vpc, and the
* NMOS cascodes on vnc keep the inputs below vnc, so no gate sees all of vddh.
* The cap and the stronger lsa side make the shifter power up disabled while
* vdd is absent.
xcls vddh lsa cap_cmim w=6u l=6u
xlsp1 lsa enh vddh vddh sg13_hv_pmos w=0.5u l=1u
xlsp2 enh lsa vddh vddh sg13_hv_pmos w=0.3u l=1u
xlsc1 lsam vpc lsa vddh sg13_hv_pmos w=1u l=0.5u
xlsc2 enhm vpc enh vddh sg13_hv_pmos w=1u l=0.5u
xlnc1 lsam vnc lsal vss sg13_hv_nmos w=4u l=0.5u
xlnc2 enhm vnc enhl vss sg13_hv_nmos w=4u l=0.5u
xlsn1 lsal en vss vss sg13_hv_nmos w=1u l=0.5u
xlsn2 enhl enb vss vss sg13_hv_nmos w=1u l=0.5u
* Lift the input that turns off, because its drain floats until the far side
* of the latch has switched and would follow its falling gate below ground.
xlsk1 vdd enb lsal vss sg13_hv_nmos w=0.3u l=0.5u
xlsk2 vdd en enhl vss sg13_hv_nmos w=0.3u l=0.5u

* cascode rails at a third and a half of vddh
* Each diode sits in its own well, so the six divide vddh equally at any current.
* The caps, sized with the cascode gates they drive, hold the same ratio on
* ramps, where the diodes carry almost nothing.
xd6 t5 t5 vddh vddh sg13_hv_pmos w=0.3u l=40u
xd5 t4 t4 t5 t5 sg13_hv_pmos w=0.3u l=40u
xd4 vnc vnc t4 t4 sg13_hv_pmos w=0.3u l=40u
xd3 vpc vpc vnc vnc sg13_hv_pmos w=0.3u l=40u
xd2 t1 t1 vpc vpc sg13_hv_pmos w=0.3u l=40u
xd1 vss vss t1 t1 sg13_hv_pmos w=0.3u l=40u
xcnt vddh vnc cap_cmim w=17.2u l=17.2u
xcpn vnc vpc cap_cmim w=28u l=28u
xcpb vpc vss cap_cmim w=24u l=24u

* core NMOS, K = 8
xn1 vg vg vss vss sg13_hv_nmos w=40u l=1u ng=4
xn2a ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
xn2b ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
xn2c ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
xn2d ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
xn2e ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
xn2f ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
xn2g ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
xn2h ncas vg rtop vss sg13_hv_nmos w=40u l=1u ng=4
* The cascode keeps vp off the gates of xn2 when vg is at ground.
xn3 vp vnc ncas vss sg13_hv_nmos w=10u l=1u

* fixed resistor, 14 units of 54.85 um
* About a ninth of it is rppd, which pulls the TC down to about 2800 ppm/K.
* That matches the slope of the core's delta VGS, which is below PTAT because
* the core runs in moderate inversion.
xr1 rtop ra vss rsil w=0.5u l=219.4u
xr2 ra rb vss rsil w=0.5u l=219.4u
xr3 rb rc vss rsil w=0.5u l=219.4u
xr3b rc rd vss rsil w=0.5u l=21.94u
xr4 rd r3 vss rppd w=1u l=4.73u

* trim segments, 4, 2 and 1 units
xr5 r3 r2 vss rsil w=0.5u l=219.4u
xr6 r2 r1 vss rsil w=0.5u l=109.7u
xr7 r1 vss vss rsil w=0.5u l=54.85u
* about 20 ohm on, 3% of the smallest step
xst2 r3 trim2 r2 vss sg13_lv_nmos w=20u l=0.13u ng=4
xst1 r2 trim1 r1 vss sg13_lv_nmos w=20u l=0.13u ng=4
xst0 r1 trim0 vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* core PMOS mirror, cascoded
xp1a x1 vp vddh vddh sg13_hv_pmos w=10u l=4u
xp1b vg vpc x1 vddh sg13_hv_pmos w=10u l=1u
xp2a x2 vp vddh vddh sg13_hv_pmos w=10u l=4u
xp2b vp vpc x2 vddh sg13_hv_pmos w=10u l=1u

* outputs
xpqa xq vp vddh vddh sg13_hv_pmos w=10u l=4u
xpqb iq vpc xq vddh sg13_hv_pmos w=10u l=1u
xpca xc vp vddh vddh sg13_hv_pmos w=10u l=4u
xpcb icmp vpc xc vddh sg13_hv_pmos w=10u l=1u
xpra xr vp vddh vddh sg13_hv_pmos w=10u l=4u
xprb iring vpc xr vddh sg13_hv_pmos w=10u l=1u

* start-up latch on vdd
* The two 100 fF caps set the latch with kick high while vdd ramps, because
* below threshold their charging current beats every leakage on a 10 us ramp.
xcset vdd kick cap_cmim w=8u l=8u
xcclr hold vss cap_cmim w=8u l=8u
xpset kick hold vdd vdd sg13_hv_pmos w=0.3u l=20u
xnset kick hold vss vss sg13_hv_nmos w=0.3u l=1u
xpclr hold kick vdd vdd sg13_hv_pmos w=0.3u l=10u
xnclr hold kick vss vss sg13_hv_nmos w=1u l=0.5u

* current detector, a fifth of the mirror
* The latch clears on the mirror's current rather than on vg, because the kick
* itself lifts vg.
xpda xd vp vddh vddh sg13_hv_pmos w=2u l=4u
xpdb det vpc xd vddh sg13_hv_pmos w=2u l=1u
xndd det det vss vss sg13_hv_nmos w=4u l=4u
xndet kick det kdet vss sg13_hv_nmos w=2u l=1u
xnden kdet en vss vss sg13_hv_nmos w=2u l=0.5u

* kick current into vg, mirrored from vddh
* The kick is switched by vdd-level gates on the NMOS side, so nothing on vdd
* is connected to vg while vdd is absent.
xnken ke en vss vss sg13_hv_nmos w=2u l=0.5u
xnkick kc kick ke vss sg13_hv_nmos w=1u l=2u
xnkc km vnc kc vss sg13_hv_nmos w=1u l=0.5u
xpm1 km km vddh vddh sg13_hv_pmos w=2u l=1u
xpm2 kmo km vddh vddh sg13_hv_pmos w=2u l=1u
xpm3 vg vpc kmo vddh sg13_hv_pmos w=2u l=0.5u

* power-down
xpdvp vp enh vddh vddh sg13_hv_pmos w=1u l=0.5u
xpdvg vg enb vss vss sg13_hv_nmos w=1u l=0.5u
xpdhold hold enb vss vss sg13_hv_nmos w=1u l=0.5u
* Set the start-up latch in power-down itself, because after a short power-down
* the weak xpset takes microseconds to lift kick and the core stays at zero.
* An lv device sets kick's 100 fF within 3 ns even at 1.08 V and -20 C, before
* vg has lost enough charge to stop the loop; an hv one needs about 40 ns.
xpdkick kick en vdd vdd sg13_lv_pmos w=1u l=0.13u
* Empty the detector in power-down, so that it reads the current after release
* and not the charge left from before, which would clear the latch at once.
xpddet det enb vss vss sg13_hv_nmos w=1u l=0.5u

.ends hpw_bias
