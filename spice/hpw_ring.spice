* hpw_ring gated four-stage ring

* half stage
.subckt hpw_ring_half in out partner vbn vbp run runb runc vdd vss
* starving sources
* About 190 uA each way (18 units of the 0.48 um iring diode) drives the drawn
* phase wiring at a 250 ps stage delay at tt. 18 um2 of NMOS keeps the current
* mismatch below 1 % (1 sigma).
xsource tsrc vbp vdd vdd sg13_lv_pmos w=2.5u l=1u m=18
xsink bsnk vbn vss vss sg13_lv_nmos w=1u l=1u m=18

* freeze switches
* They sit between source and switch, so a cut parks the source node at its rail
* and puts no charge on the phase node. Their resistance rises with temperature
* and offsets the falling switch threshold: wider switches make the ring faster
* and its temperature coefficient more negative, against the starving current and
* the trim load, which make it more positive.
xfreezep tsw runb tsrc vdd sg13_lv_pmos w=11.2u l=0.13u
xfreezen bsw run bsnk vss sg13_lv_nmos w=5.6u l=0.13u

* charge-injection dummies
* Half-width copies on a gate that switches one inverter after the freeze gate,
* drain and source on tsw and bsw. A cut leaves tsw or bsw floating behind an off
* switch, and the freeze devices' overlap and channel charge would push it 0.18 V
* past the rail. At release the dummy's charge then comes once the freeze device
* conducts, and cannot lift a held-high phase node.
xdummyp tsw runc tsw vdd sg13_lv_pmos w=5.6u l=0.13u
xdummyn bsw runb bsw vss sg13_lv_nmos w=2.8u l=0.13u

* main switches, minimum length to keep the phase-node load small
* Wide enough to pass the starving current early in the input's slew; narrower
* switches leave the delay set by their threshold rather than by the current.
xswitchp out in tsw vdd sg13_lv_pmos w=2.6u l=0.13u
xswitchn out in bsw vss sg13_lv_nmos w=1.3u l=0.13u

* weak cross-coupling
* Long and narrow, so it carries a few uA against the starved drive. It shares
* the starved path, so a freeze cuts it too.
xcrossp out partner tsw vdd sg13_lv_pmos w=0.39u l=0.5u
xcrossn out partner bsw vss sg13_lv_nmos w=0.39u l=0.5u

* trim load
* With the drawn wiring alone the ring ran at 194 ps at tt. Cutting the starving
* current instead made the delay fall with temperature at ff_hot (480 ppm/K at
* 0.7 um of diode), so this MIM sets the delay and the current stays.
xload out vss cap_cmim w=2.4u l=2.4u


.ends hpw_ring_half

* hold devices
* Every node carries one NMOS and one PMOS, the unused one as a dummy, so all
* eight phase nodes see the same junction load.
.subckt hpw_ring_holdhigh node holdp vdd vss
xpull node holdp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdummy node vss vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends hpw_ring_holdhigh

.subckt hpw_ring_holdlow node holdn vdd vss
xpull node holdn vss vss sg13_lv_nmos w=0.3u l=0.13u
xdummy node vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends hpw_ring_holdlow

.subckt hpw_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 run runb runc holdn holdp iring vdd vss
* bias
* Each line has a diode of its own, at about 21 uA for vbn and 42 uA for vbp,
* so that the lines' 3 and 5.5 pF charge within about 150 ns of the bias
* current at ss_cold; on the 5 uA of iring alone the first code after enable
* read 23% low there. vbn's diode is fed through a quiet 5 uA PMOS diode.
* Each branch NMOS is a stacked pair, because a single long NMOS leaks about
* 20 nA at ff_hot with iring at zero.
xdiode iring iring vss vss sg13_lv_nmos w=0.48u l=1u m=1
xtopbias vbpd iring stack vss sg13_lv_nmos w=1u l=1u m=8
xtopstack stack iring vss vss sg13_lv_nmos w=1u l=1u m=8
xdiodep vbpd vbpd vdd vdd sg13_lv_pmos w=2.5u l=1u m=4
xquietbias vbq iring quiet vss sg13_lv_nmos w=1u l=1u m=1
xquietstack quiet iring vss vss sg13_lv_nmos w=1u l=1u m=1
xquietdiode vbq vbq vdd vdd sg13_lv_pmos w=1.25u l=1u m=1
xfeedn vbnd vbq vdd vdd sg13_lv_pmos w=1.25u l=1u m=4
xdioden vbnd vbnd vss vss sg13_lv_nmos w=1u l=1u m=2

* hold the bias lines through a conversion
* A running source or sink holds less channel charge than a held one, so the
* release moves vbn up and vbp down by 10 to 20 mV, and the diodes took tens
* of nanoseconds to pull them back, which bent the code against the width.
* These gates join each line to its diode only while the ring is held, and
* open as busy rises, so the lines keep the shift on their filters and the
* period stays flat through the conversion. Each 4 um pair passes the n line,
* 0.52 V under VDD at ss_cold, with about 10 kohm.
xlinenn vbnd holdn vbn vss sg13_lv_nmos w=4u l=0.13u
xlinenp vbnd holdp vbn vdd sg13_lv_pmos w=4u l=0.13u
xlinepn vbpd holdn vbp vss sg13_lv_nmos w=4u l=0.13u
xlinepp vbpd holdp vbp vdd sg13_lv_pmos w=4u l=0.13u

* bias line filters
* They set the size of the shift at release and average the stages' ripple.
xfiltern vbn vss cap_cmim w=26u l=26u
xfilterp vdd vbp cap_cmim w=26u l=26u

* stages S1 to S4, outputs P and N, twisted from S4 back to S1
* Each phase node's fixed load is its drawn wiring, about 27 fF, which dilutes the
* latch kickback and makes the delay follow the switch threshold less.
xs1p ph3 ph0 ph4 vbn vbp run runb runc vdd vss hpw_ring_half
xs1n ph7 ph4 ph0 vbn vbp run runb runc vdd vss hpw_ring_half
xs2p ph0 ph5 ph1 vbn vbp run runb runc vdd vss hpw_ring_half
xs2n ph4 ph1 ph5 vbn vbp run runb runc vdd vss hpw_ring_half
xs3p ph5 ph2 ph6 vbn vbp run runb runc vdd vss hpw_ring_half
xs3n ph1 ph6 ph2 vbn vbp run runb runc vdd vss hpw_ring_half
xs4p ph2 ph7 ph3 vbn vbp run runb runc vdd vss hpw_ring_half
xs4n ph6 ph3 ph7 vbn vbp run runb runc vdd vss hpw_ring_half

* hold state, ph1 to ph4 high
xhold0 ph0 holdn vdd vss hpw_ring_holdlow
xhold1 ph1 holdp vdd vss hpw_ring_holdhigh
xhold2 ph2 holdp vdd vss hpw_ring_holdhigh
xhold3 ph3 holdp vdd vss hpw_ring_holdhigh
xhold4 ph4 holdp vdd vss hpw_ring_holdhigh
xhold5 ph5 holdn vdd vss hpw_ring_holdlow
xhold6 ph6 holdn vdd vss hpw_ring_holdlow
xhold7 ph7 holdn vdd vss hpw_ring_holdlow
.ends hpw_ring
