# Power-up before the supplies are in range

## Cause

The wake timer counts 24 clk cycles from the logic's enable and does not watch VDDH. With `enable` and `rst_n` tied high while the supplies ramp slowly, the timer can end and arm the converter before the bias has brought up the comparator, whose output can then raise EN without an avalanche. A whole-circuit run outside the project, with both pins tied high through a slow supply ramp, wrote a result with no avalanche this way. That run was not kept, and no bench in the project repeats it.

## Fix

None in the circuit. The datasheet's Power-up section requires `enable` to be raised, and `rst_n` released, only once VDD and VDDH are within their ranges (design review entry 47). A supply monitor that holds the wake timer would make this automatic; it is not built.
