# Bias restart after a short power-down

## Cause

In power-down `xpdvp` and `xpdvg` stop the beta multiplier at once, and `xpdkick` sets the start-up latch so that the kick can restart it at release. `xpdkick` was a 1/0.5 um hv PMOS from VDD. At 1.08 V and -20 C it has little overdrive and lifted `kick`, which carries the 100 fF of `xcset`, to only 0.75 V in 20 ns. The detector node `det` still held its charge from before the power-down (0.78 V at release, against 0.79 V before), because only its own diode discharges it once the mirror stops. After a release 15 to 25 ns long, `vg` had lost most of its charge, so the loop had fallen towards zero, while the kick was weak and `det` turned `xndet` on and cleared the latch. The loop then crept back over about 1.5 us.

The startup bench did not show it: its shortest power-down was 130 ns, long enough for the old `xpdkick` to set `kick`. The wake bench drops `enable` for 130 ns too.

| Release after power-down, startup bench at ss_cold, before | 10 ns | 15 ns | 20 ns | 25 ns | 40 ns |
|---|---|---|---|---|---|
| iq within 2% after | 302 ns | 566 ns | 1684 ns | 956 ns | 334 ns |

In the whole circuit at ss_cold, with `enable` low for 20 ns in the middle of a 3.0 V pulse, EN stayed high and no code came in the 1.35 us after the release.

## Attempts

Each is the bias alone with the startup bench's stand-in loads, one copy a deck, settled and then released after 2 to 130 ns of power-down at ss_cold:

1. `xpdkick` widened to 4/0.5 um hv: `kick` full within 10 ns; worst restart 369 ns (25 ns low), 97 ns after 2 ns low.
2. `xpdkick` as a 1/0.13 um lv PMOS: `kick` at 1.06 V after 2 ns; worst restart 388 ns (22 ns low).
3. The old `xpdkick` and an NMOS that empties `det` in power-down: 644 ns after 20 ns low, since the weak kick remains.
4. The lv PMOS of attempt 2 and the NMOS of attempt 3: worst restart 357 ns (130 ns low), 80 to 165 ns after 10 to 25 ns low.

## Fix

Attempt 4. `xpdkick` is a 1/0.13 um lv PMOS, whose terminals all stay within VDD, and `xpddet`, a 1/0.5 um hv NMOS on `enb`, empties `det` in power-down, so that the detector clears the latch on the current after the release rather than on the charge from before. A release after a power-down of any length now starts from a set latch and an empty detector, as after a long one. With the macro's own loads (quench sink, comparator and core), iq and iring were within 2% at most 355 ns after a release after 2 to 130 ns of power-down, at tt, ss_cold and ff_hot. At ss_cold a power-down of 1 ns or less did not move iq out of its 2% band.

The startup bench releases the bias after 10, 15, 20, 25 and 40 ns of power-down at every corner, as five more copies in its deck, and takes KLU as its solver, which factors the eleven copies' matrix in a tenth of the time of the default solver with the same figures (25 s of CPU against 283 s at ss_cold).

| Startup bench, after | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 ns low | 210 ns | 79 ns | 275 ns |
| 15 ns low | 240 ns | 139 ns | 301 ns |
| 20 ns low | 257 ns | 168 ns | 312 ns |
| 25 ns low | 279 ns | 174 ns | 325 ns |
| 40 ns low | 315 ns | 221 ns | 330 ns |
| worst case (bias_startup_time) | 334 ns | 363 ns | 339 ns |

In the whole circuit at ss_cold with the same 20 ns power-down in the middle of a pulse, the first code after the release came 635 ns after it and read 154, against 153 from the conversion before the power-down.

## Runs

The "before" table and the "after" table are from `signoff sim signoff/haapulsewidth.toml startup` (schematic of the bias), before at ss_cold only. The attempts and the runs with the macro's loads are from decks of the bias run by hand with `ngspice -b`, not kept. The whole-circuit figures are from a copy of the wake bench with `enable` low from 1030 to 1050 ns (the 3.0 V pulse at 1000.7 ns cut by it), with the extracted core, through `signoff sim ... wake --corner ss_cold` with the fix and by hand on the same deck with the old two devices, run to 2.4 us; the copy was not kept.
