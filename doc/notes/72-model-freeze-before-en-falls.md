# Model freeze before EN falls

## Cause

The model froze its ring `freeze` after EN fell, through a delayed assignment. Under the planted ring hold-gate fault the measured freeze came out at -0.034 ns: with the hold devices on `busy`, the ring had already stopped moving before EN's falling edge reached the freeze drivers. A negative delay is not a valid SystemVerilog delay, and the Verilator build of the model aborted in `agreement`. A crash is not a catch, so the fault was not caught.

## Fix

A freeze measured before EN falls now freezes the model at once, at the phase that the ring had that long before EN fell. A test in the model's tests checks that a freeze of -0.5 ns reads two stages fewer than a freeze of 0 ns.

## Runs

The abort and the -0.034 ns are from the ring hold-gate fault in CI's run of 651d3f3 on a clean clone. With the fix the fault reads 211 from the model against 216 from the transistors at 2.98 V, and model_agreement fails at 6 LSB, in CI's run of 34a1a95.
