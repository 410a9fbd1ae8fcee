# Ring slows while it runs

## Cause

The ring's sources and sinks take their gates from `vbp` and `iring`, which only their diodes and the two 26 um MIM filters hold. While the ring runs, the switching of the source and sink drains couples into both lines through the devices' gate-drain capacitance, and the lines move with a rectified part of it: on the extracted core alone at tt, with an ideal 5 uA into `iring` and one EN pulse of 300 ns, `iring` fell from 520 to 507 mV and `vbp` rose from 537 to 547 mV, and the ring period, 1.995 ns over periods 2 to 12, was 1.3% longer 80 ns into the pulse and 2.1% longer 200 ns into it. The code bends against the width: INL of 1.08 LSB at ss_cold and 1.04 at ff_hot, and a 300 ns pulse at ss_cold 7 LSB below its width over the stage delay of the first periods.

The same filters settle slowly after a release at ss_cold: the 1.4 pF on `iring` sits on a 0.48/1 um diode, so `iring` and then `vbp` are still moving 525 to 590 ns after enable, and the first conversion after a release reads 3 to 13 LSB low.

## Fix

Mended by a diode of its own for each line, fed from a quiet copy of `iring`, which settles the lines within about 150 ns of the bias current, and by gates that join each line to its diode only while the ring is held, so the lines hold their level through a conversion (note 71).

## Runs

The drift is from a 312 ns deck of the core alone on its merged extraction at tt, run by hand with `ngspice -b` (ring period from `ck0`, `iring` and `vbp` at 12 and 300 ns), on the core as drawn before its load MIM went from 2.5 to 2.4 um; the deck was not kept. The settling is from the `wake` deck at ss_cold with the bias and filter nodes saved. The INL and code figures are from CI's run of 20ee13c.
