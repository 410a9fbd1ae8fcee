# Flow under a parallel make

## Cause

Once `make test` ran its builds four jobs at a time, the first CI run stopped in the OpenROAD flow with "No rule to make target .../2_1_floorplan.sdc". The stock flow's make joined the job server of the make that called `scripts/logic_flow.tcl`, and its floorplan steps then ran side by side and raced.

## Fix

`scripts/logic_flow.tcl` calls the flow's make with MAKEFLAGS, MFLAGS and MAKELEVEL removed from its environment, so the flow runs its own steps in order whatever calls it.

## Runs

`make -j4 flow` in the project, then CI's runs of c40b331 and cec1c9d on clean clones, where the flow finished in 278 s and gave setup slack 0.182 ns, hold slack 0.126 ns and no route violations.
