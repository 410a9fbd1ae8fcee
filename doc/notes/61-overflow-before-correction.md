# Overflow ahead of the count correction

## Cause

The counter set its sticky `overflow` flag on the ck0 edge that ended the 128th period, and the decode saturated the code on that flag before it applied the one-count correction. Where the 128th ck0 edge came before the latches saw ph0 cross, the latches asked for one period less, 127, and the code should have been 1019. The logic's bench around the model showed it with the clock buffers moved 0.3 of a stage early: the ring frozen at phase 1023.85, with an EN width of 251.243 ns, read 1023 where 1019 was expected. Every other carry boundary took the correction.

## Fix

The 128th period now sets `wrapped`, an eighth bit of the period count, and only a ck0 edge after it sets `overflow`. The decode corrects the eight-bit count as at any other boundary, and a count of 128 periods or more still reads 1023 because its phase lies past 1023.

## Runs

`tclsh scripts/logic_bench.tcl bench` (the logic's bench around the model, Icarus): one failure in 299 checks before, 0 in 302 after.
