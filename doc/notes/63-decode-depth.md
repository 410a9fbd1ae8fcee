# Decode depth against the write budget

## Cause

The first pass of the logic through the stock OpenROAD flow missed setup by 2.55 ns. Synthesised as written, the decode's best-match search over the eight latch patterns and the count correction became a chain of comparators and adders: the path from `q[5]` to `code[6]` arrived 4.58 ns after the latches at the slow corner, against a write budget of 1.97 ns (the shortest done-to-write delay, 3.77 ns at ff_hot, less 0.8 ns for the latches and 1.0 ns for a marginal Schmitt edge). The flow's repair added 328 buffers and still missed.

## Fix

A synthesis hook (`flow/synth_collapse.tcl`, read through the flow's `SYNTH_CANONICALIZE_TCL`) lets ABC collapse the logic to two levels and rebuild it before the normal mapping. The decode has only 17 inputs, so the collapse is exact and quick. The RTL is unchanged. The routed block fell from 861 to 315 cells, and the decode paths met the budget with 0.21 ns to spare.

## Runs

`tclsh scripts/logic_flow.tcl` (the stock flow, CORNERS slow and fast, 5% derate): setup slack -2.55 ns before and 0.131 ns after, hold slack 0.126 ns, no route violations. A gate-level simulation of the routed netlist against the older behavioural-ring testbench passed its 65 checks.
