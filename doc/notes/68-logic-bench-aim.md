# Logic bench aim at short pulses

## Cause

The logic's bench places each freeze at a chosen ring phase by working out the EN width and from it the excess bias, through the model's own comparator and quench parameters. Once the comparator's rise delay followed the overdrive as a + b/(Vex - VREF), the fixed-point iteration that solved for the time above VREF no longer settled for EN widths below about 2 ns, where the rise delay changes fast with the excess bias. Freezes then landed up to 0.12 of a stage from their aim, and 19 of the bench's checks failed on the aim, although every code matched its expected value.

## Fix

The bench and the model's run driver find the time above VREF by bisection, because the EN width grows with that time. The bench also leaves out EN pulses shorter than 1 ns, which the comparator does not give.

## Runs

`tclsh scripts/logic_bench.tcl bench` (Icarus, model at its tt defaults): 19 failures before, 0 in 298 checks after. CI's run of cec1c9d: `logic` 0 failures.
