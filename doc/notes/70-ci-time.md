# CI over its time

## Cause

CI's run of cec1c9d took 43.8 minutes against the 35 that it aims at. Profiling the decks showed where the time went. Several block decks ran long quiet spans at their 20 ps print step, because ngspice caps the time step at the print step when no cap is given (core: 340 s at tt, of which 300 ns are a frozen ring). The trim search ran eight 1.5 us transients at a 1 ns cap in every whole-circuit bench. The readback and INL decks left 130 to 180 ns between avalanches with the clock ticking, at about 8 CPU s per 100 ns. The agreement bench ran its five conversions in one deck of 6.8 minutes, which started late in the run and ended it. The flow's detailed router spent most of its 134 s in a packed middle of the core. Each density sample ran its 17,800 model conversions in one process, and signoff reruns those samples two at a time for the ring hold-gate fault.

## Fix

Block decks cap their step at 50 to 200 ps and the trim search at 20 ns, which left their figures within a few picoseconds. The whole-circuit decks acknowledge each result 5 ns after `ready` can rise at the slowest corner. The agreement bench splits its conversions over two decks side by side. `ring_tc` drops its duplicate run at the corner's temperature, the chain's long pulse is 276 ns instead of 300, the flow spreads its cells and gives each pin one access point, and the density samples run the model in four interleaved parts. The write budget in `flow/hpw_ctrl.sdc` follows the core bench's new done-to-write figure at ff_hot (3.746 ns, from 3.773 ns at the finer step).

While the temperature sweep of `ring_tc` was rewritten, ngspice read a list of negative currents given to `compose` as one subtraction and stopped with "indexing a scalar". The deck now stores the current drawn, which is positive.

## Runs

`signoff sim` of each changed bench at one corner (core at ff_hot; readback, inl, chain and ring_tc at ss_cold; comparator, jitter, startup, agreement and density at tt), on the schematic blocks and the extracted core, each compared with CI's run of cec1c9d or with the unchanged deck run beside it, then CI's runs on clean clones: 5d1c23a in 35.2 minutes and 250.6 CPU minutes, and 83931ec in 36.9 minutes and 267.4 CPU minutes. The two commits ran the same benches apart from the density samples' model runs.
