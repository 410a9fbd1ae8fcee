hpw_bias start-up after supply ramps and power-down release

* options
* KLU factors the eleven copies' matrix in a tenth of the time the default
* solver takes at ss_cold, with the same figures.
.option method=gear reltol=1e-4 klu

* parameters
.param trim_code=3
.param tslow=10u tfast=10n tlag=1u

* trim inputs
vtrim2 trim2s 0 {vdd*floor(trim_code/4)}
rtrim2 trim2s trim2 1k
vtrim1 trim1s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rtrim1 trim1s trim1 1k
vtrim0 trim0s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim0 trim0s trim0 1k

* output loads standing in for quench, comparator and ring inputs
.subckt loads q c r vss
xlq q q vss vss sg13_hv_nmos w=2u l=1u
xlc c c vss vss sg13_hv_nmos w=2u l=1u
xlr r r vss vss sg13_lv_nmos w=4u l=1u
.ends loads

* case 1: slow ramps, vddh first
vh1 vddh1 0 pwl(0 0 {tslow} {vddh})
vl1 vdd1 0 pwl(0 0 {tlag} 0 {tlag+tslow} {vdd})
ren1 vdd1 en1 1k
xdut1 en1 trim2 trim1 trim0 iq1 icmp1 iring1 vddh1 vdd1 0 hpw_bias
vmq1 iq1 q1 0
vmc1 icmp1 c1 0
vmr1 iring1 r1 0
xload1 q1 c1 r1 0 loads

* case 2: slow ramps, vdd first
vh2 vddh2 0 pwl(0 0 {tlag} 0 {tlag+tslow} {vddh})
vl2 vdd2 0 pwl(0 0 {tslow} {vdd})
ren2 vdd2 en2 1k
xdut2 en2 trim2 trim1 trim0 iq2 icmp2 iring2 vddh2 vdd2 0 hpw_bias
vmq2 iq2 q2 0
vmc2 icmp2 c2 0
vmr2 iring2 r2 0
xload2 q2 c2 r2 0 loads

* case 3: fast ramps, vddh first
vh3 vddh3 0 pwl(0 0 100n 0 {100n+tfast} {vddh})
vl3 vdd3 0 pwl(0 0 {100n+tlag} 0 {100n+tlag+tfast} {vdd})
ren3 vdd3 en3 1k
xdut3 en3 trim2 trim1 trim0 iq3 icmp3 iring3 vddh3 vdd3 0 hpw_bias
vmq3 iq3 q3 0
vmc3 icmp3 c3 0
vmr3 iring3 r3 0
xload3 q3 c3 r3 0 loads

* case 4: fast ramps, vdd first
vh4 vddh4 0 pwl(0 0 {100n+tlag} 0 {100n+tlag+tfast} {vddh})
vl4 vdd4 0 pwl(0 0 100n 0 {100n+tfast} {vdd})
ren4 vdd4 en4 1k
xdut4 en4 trim2 trim1 trim0 iq4 icmp4 iring4 vddh4 vdd4 0 hpw_bias
vmq4 iq4 q4 0
vmc4 icmp4 c4 0
vmr4 iring4 r4 0
xload4 q4 c4 r4 0 loads

* case 5: power-down release through 1 kohm
* Bring the supplies up in power-down, so the deck's operating point is the
* all-zero state of every case.
vh5 vddh5 0 pwl(0 0 10n {vddh})
vl5 vdd5 0 pwl(0 0 10n {vdd})
ven5 ens5 0 pwl(0 0 {tlag} 0 {tlag+100p} {vdd})
ren5 ens5 en5 1k
xdut5 en5 trim2 trim1 trim0 iq5 icmp5 iring5 vddh5 vdd5 0 hpw_bias
vmq5 iq5 q5 0
vmc5 icmp5 c5 0
vmr5 iring5 r5 0
xload5 q5 c5 r5 0 loads

* case 6: release after a short power-down
* 130 ns of power-down is too short for the core's nodes to discharge, so the
* start-up latch must be set by the power-down itself.
vh6 vddh6 0 pwl(0 0 10n {vddh})
vl6 vdd6 0 pwl(0 0 10n {vdd})
ven6 ens6 0 pwl(0 0 {tlag} 0 {tlag+100p} {vdd} 6u {vdd} 6.0001u 0 6.13u 0 6.1301u {vdd})
ren6 ens6 en6 1k
xdut6 en6 trim2 trim1 trim0 iq6 icmp6 iring6 vddh6 vdd6 0 hpw_bias
vmq6 iq6 q6 0
vmc6 icmp6 c6 0
vmr6 iring6 r6 0
xload6 q6 c6 r6 0 loads

* cases 7 to 11: releases after 10, 15, 20, 25 and 40 ns of power-down
* Each settles with enable high from 1 us, then goes low at 6 us. Power-downs
* this short leave the core's nodes half discharged at release.
.subckt shortpd trim2 trim1 trim0 params: tlow=10n
vh vddh 0 pwl(0 0 10n {vddh})
vl vdd 0 pwl(0 0 10n {vdd})
ven ens 0 pwl(0 0 {tlag} 0 {tlag+100p} {vdd} 6u {vdd} 6.0001u 0 {6u+tlow} 0 {6u+tlow+100p} {vdd})
ren ens en 1k
xdut en trim2 trim1 trim0 iq icmp iring vddh vdd 0 hpw_bias
vmq iq q 0
vmc icmp c 0
vmr iring r 0
xload q c r 0 loads
.ends shortpd
x7 trim2 trim1 trim0 shortpd tlow=10n
x8 trim2 trim1 trim0 shortpd tlow=15n
x9 trim2 trim1 trim0 shortpd tlow=20n
x10 trim2 trim1 trim0 shortpd tlow=25n
x11 trim2 trim1 trim0 shortpd tlow=40n

* control
.control
set num_threads=1
save i(vh5) i(vl5) v(xdut5.kick) i(vmq1) i(vmq2) i(vmq3) i(vmq4) i(vmq5) i(vmq6) i(v.x7.vmq) i(v.x8.vmq) i(v.x9.vmq) i(v.x10.vmq) i(v.x11.vmq) i(vmc5) i(vmr5)
tran 2n 12.5u 0 10n

* find when each iq enters its 2% band for good
* A case whose core settles before its last supply arrives counts as 0 ns.
let settle = vector(11)
let final = vector(11)

meas tran ifinal avg i(vmq1) from=12.2u to=12.5u
let outside = abs(i(vmq1) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 11u) * 1e9
let settle[0] = (late + abs(late)) / 2
let final[0] = ifinal * 1e6
let value = settle[0]
echo "settle_slow_vddh_first_ns = $&value"
let value = final[0]
echo "iq_slow_vddh_first_ua = $&value"

meas tran ifinal avg i(vmq2) from=12.2u to=12.5u
let outside = abs(i(vmq2) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 11u) * 1e9
let settle[1] = (late + abs(late)) / 2
let final[1] = ifinal * 1e6
let value = settle[1]
echo "settle_slow_vdd_first_ns = $&value"
let value = final[1]
echo "iq_slow_vdd_first_ua = $&value"

meas tran ifinal avg i(vmq3) from=12.2u to=12.5u
let outside = abs(i(vmq3) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 1.11u) * 1e9
let settle[2] = (late + abs(late)) / 2
let final[2] = ifinal * 1e6
let value = settle[2]
echo "settle_fast_vddh_first_ns = $&value"
let value = final[2]
echo "iq_fast_vddh_first_ua = $&value"

meas tran ifinal avg i(vmq4) from=12.2u to=12.5u
let outside = abs(i(vmq4) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 1.11u) * 1e9
let settle[3] = (late + abs(late)) / 2
let final[3] = ifinal * 1e6
let value = settle[3]
echo "settle_fast_vdd_first_ns = $&value"
let value = final[3]
echo "iq_fast_vdd_first_ua = $&value"

meas tran ifinal avg i(vmq5) from=12.2u to=12.5u
let outside = abs(i(vmq5) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 1u) * 1e9
let settle[4] = (late + abs(late)) / 2
let final[4] = ifinal * 1e6
let value = settle[4]
echo "settle_enable_ns = $&value"
let value = final[4]
echo "iq_enable_ua = $&value"

meas tran ifinal avg i(vmq6) from=12.2u to=12.5u
let outside = abs(i(vmq6) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 6.13u) * 1e9
let settle[5] = (late + abs(late)) / 2
let final[5] = ifinal * 1e6
let value = settle[5]
echo "settle_short_power_down_ns = $&value"
let value = final[5]
echo "iq_short_power_down_ua = $&value"

meas tran ifinal avg i(v.x7.vmq) from=12.2u to=12.5u
let outside = abs(i(v.x7.vmq) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 6010n) * 1e9
let settle[6] = (late + abs(late)) / 2
let final[6] = ifinal * 1e6
let value = settle[6]
echo "settle_power_down_10ns_ns = $&value"
let value = final[6]
echo "iq_power_down_10ns_ua = $&value"

meas tran ifinal avg i(v.x8.vmq) from=12.2u to=12.5u
let outside = abs(i(v.x8.vmq) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 6015n) * 1e9
let settle[7] = (late + abs(late)) / 2
let final[7] = ifinal * 1e6
let value = settle[7]
echo "settle_power_down_15ns_ns = $&value"
let value = final[7]
echo "iq_power_down_15ns_ua = $&value"

meas tran ifinal avg i(v.x9.vmq) from=12.2u to=12.5u
let outside = abs(i(v.x9.vmq) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 6020n) * 1e9
let settle[8] = (late + abs(late)) / 2
let final[8] = ifinal * 1e6
let value = settle[8]
echo "settle_power_down_20ns_ns = $&value"
let value = final[8]
echo "iq_power_down_20ns_ua = $&value"

meas tran ifinal avg i(v.x10.vmq) from=12.2u to=12.5u
let outside = abs(i(v.x10.vmq) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 6025n) * 1e9
let settle[9] = (late + abs(late)) / 2
let final[9] = ifinal * 1e6
let value = settle[9]
echo "settle_power_down_25ns_ns = $&value"
let value = final[9]
echo "iq_power_down_25ns_ua = $&value"

meas tran ifinal avg i(v.x11.vmq) from=12.2u to=12.5u
let outside = abs(i(v.x11.vmq) - ifinal) gt (0.02 * ifinal)
let late = (vecmax(time * outside) - 6040n) * 1e9
let settle[10] = (late + abs(late)) / 2
let final[10] = ifinal * 1e6
let value = settle[10]
echo "settle_power_down_40ns_ns = $&value"
let value = final[10]
echo "iq_power_down_40ns_ua = $&value"

* report the worst case
let worst = vecmax(settle)
let smallest = vecmin(final)
echo "settle_ns = $&worst"
echo "iref_ua = $&smallest"

* check outputs and supply current after release
meas tran icmp_final avg i(vmc5) from=12.2u to=12.5u
meas tran iring_final avg i(vmr5) from=12.2u to=12.5u
let icmp_ua = icmp_final * 1e6
let iring_ua = iring_final * 1e6
echo "icmp_ua = $&icmp_ua"
echo "iring_ua = $&iring_ua"
meas tran ivddh_on avg i(vh5) from=12.2u to=12.5u
meas tran ivdd_on avg i(vl5) from=12.2u to=12.5u
let on_ua = -(ivddh_on + ivdd_on) * 1e6
echo "supply_on_ua = $&on_ua"

* check the start-up kick has let go
meas tran kick_v avg v(xdut5.kick) from=12.2u to=12.5u
echo "kick_off_v = $&kick_v"

* take the power-down current before release
meas tran ivddh_pd avg i(vh5) from=0.5u to=0.95u
meas tran ivdd_pd avg i(vl5) from=0.5u to=0.95u
let pd_na = -(ivddh_pd + ivdd_pd) * 1e9
echo "pd_current_na = $&pd_na"
meas tran iq_pd avg i(vmq5) from=0.5u to=0.95u
let iq_pd_na = iq_pd * 1e9
echo "pd_iq_na = $&iq_pd_na"
echo "deck_done = 1"
.endc

.end
