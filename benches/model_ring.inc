* Ring parameters for the model
* The deck that includes this has run the transient and defined ph0 to ph7,
* en, done, wr, ck0 and ck2 as vectors, and half (VDD/2) and t_start (a time
* before the EN pulse).
.control
echo "measuring the ring for the model"
let d0 = ph0 - ph4
let d1 = ph1 - ph5
let d2 = ph2 - ph6
let d3 = ph3 - ph7

* time the EN pulse and the flags
meas tran en_rise when en=$&half rise=1 td=$&t_start
meas tran en_fall when en=$&half fall=1 td=$&en_rise
meas tran done_rise when done=$&half rise=1 td=$&en_fall
meas tran wr_rise when wr=$&half rise=1 td=$&done_rise
echo "en_rise = $&en_rise"
echo "en_fall = $&en_fall"
echo "done_rise = $&done_rise"
echo "wr_rise = $&wr_rise"

* time every crossing up to EN falling, so that the freeze is walked from the
* last of them, with 3% to spare for a slowing ring
meas tran first when d1=0 rise=1 td=$&en_rise
meas tran third when d1=0 rise=3 td=$&en_rise
let count = floor((en_fall - en_rise) / ((third - first) / 16 * 1.03))

.endc

.include benches/model_crossings.inc

.control
* time the clock buffers after their phases' crossings into 0 and 2
let into_0 = crossings[12]
let into_2 = crossings[14]
meas tran ck0_rise when ck0=$&half rise=1 td=$&into_0
meas tran ck2_rise when ck2=$&half rise=1 td=$&into_2
echo "ck0_rise = $&ck0_rise"
echo "ck2_rise = $&ck2_rise"

* read the frozen pairs once the latches have resolved
let t_read = done_rise + 1.5e-9
meas tran frozen_0 find d0 at=$&t_read
meas tran frozen_1 find d1 at=$&t_read
meas tran frozen_2 find d2 at=$&t_read
meas tran frozen_3 find d3 at=$&t_read
echo "frozen_0 = $&frozen_0"
echo "frozen_1 = $&frozen_1"
echo "frozen_2 = $&frozen_2"
echo "frozen_3 = $&frozen_3"
let swing = vecmax(ph0)
echo "swing = $&swing"
echo "deck_done = 1"
.endc
