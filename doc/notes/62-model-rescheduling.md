# Model events left over from an earlier call

## Cause

The first cut of the real-number model scheduled each delayed event (the anode reaching ground, the VREF crossing, the ring's release, freeze, strobe and write) in a `fork ... join_none` inside an automatic task, checked against a number passed in as the task's argument. Under Icarus 13 a waiting thread read the argument of a later call of the same task, so an avalanche while EN was high did not cancel the first VREF crossing. A 20 ns pulse with a second avalanche 8 ns later gave an EN of 20.0 ns where about 28 ns was expected.

## Fix

Each delayed event is now a nonblocking assignment with an intra-assignment delay of the event's number to a variable, and an `always` block on that variable acts only if the number is still the current one. The value is taken when the event is scheduled, so no later call can change it. The model has no `fork` left and runs the same under Icarus and Verilator.

## Runs

`tclsh scripts/logic_bench.tcl bench` (the logic's bench around the model, Icarus): the afterpulse check failed before and passes after; `make model-run` under Verilator gives the same codes as the Icarus build for 1.37 to 3.07 V.
