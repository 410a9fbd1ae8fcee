# Logic leakage at ff and 85 C

## Cause

The kit's standard-cell Liberty views stop at ff and -40 C and at ss and 125 C, so the logic's power-down leakage at ff_hot (ff, 1.32 V, 85 C) has no library figure. Simulated from the kit's SPICE netlists of the cells, in the power-down state (enable low, all flops reset, ck2 and q1 to q4 high as the held ring leaves them), the routed netlist of 315 cells leaked 2.26 uA at ff_hot in the first routed run, ten times the library sum of 0.224 uA from the slow view. Flip-flops took 0.71 uA, buffers 0.68 uA and the rest of the logic 0.86 uA. With the analog blocks' 0.43 uA the power-down current was 2.68 uA, against the specification's 1 uA at the fast corner and 85 C. After the overflow repair the routed netlist has 325 cells, and CI's run of c40b331 measured 2.32 uA for the logic (0.232 uA from Liberty) and 2.75 uA in all.

The same deck at the views' own conditions lands within 7% of the library sums (0.0416 against 0.0446 uA at tt and 25 C, 0.0858 against 0.0895 at ff and -40 C, 0.218 against 0.224 at ss and 125 C), so the SPICE figure is taken as the logic's leakage at ff_hot.

## Fix

No setting of the flow removes a factor of ten, so the logic's supply is now cut in power-down by a header switch with the logic's outputs clamped low (design note 67, Logic supply switch).

## Runs

`signoff sim signoff/haapulsewidth.toml powerdown --corner ff_hot` on the extracted core and the routed netlist of `make flow`, and `powerdown` at ff_hot in CI's run of c40b331.
