# haapulsewidth

haapulsewidth is a hard macro on IHP SG13G2 for a SPAD imaging chip. It converts the avalanche pulse width of a shielded reference SPAD into a 10-bit code with a 250 ps LSB and a 256 ns full scale, so the chip can read its own excess bias over temperature and array load.

At an avalanche the anode rises to the excess bias Vex. A constant-current quench sink then discharges the anode capacitance C linearly, and a comparator holds EN high while the anode is above VREF, so the width of EN is C(Vex - VREF)/I. While EN is high a gated four-stage ring runs. A 7-bit counter counts its periods and eight StrongARM latches resolve its phase when EN falls. One bias current feeds both the sink and the ring, so the code does not depend on that current.

```
            VDDH (3.3 V)                 VDD (1.2 V)
               |                             |
  SPAD --ANODE-+--> hpw_comparator --EN--> hpw_core --------------> hpw_ctrl --> code[9:0], ready
  (bench)      |      (VREF)                ring, gating,  ck0, ck2,   counter, flag, decode,
               +-- hpw_quench               8 latches,     q[7:0],     result, full, wake
                     ^                      busy/done      busy, wr
                     +------ hpw_bias ---------+              |
                          (one current, trim[2:0])    arm <---+
```

Every block is transistors on IHP SG13G2. The core (hpw_core: the ring, its gating, the eight latches, the flags, the clock buffers and the write delay) is drawn in Magic by `layout/hpw_core.tcl`, and every whole-circuit bench simulates its extracted layout; the bias, the quench sink and the comparator are simulated from their schematics. The conversion control is placed and routed by the kit's stock OpenROAD flow, and a real-number model of the macro carries the full-scale linearity and the logic's own bench. The user's document is the datasheet, `doc/datasheet.rst`.

## Results

Figures not met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

The figures come from CI's run `.ci/run` of commit 0c25e68 on a clean clone (2026-12-22), which ran `signoff run` on `signoff/haapulsewidth.toml` and `signoff/hpw_core.toml`. The Source column says what was simulated: "extracted" is the drawn core's extraction (Magic's netlist with parallel fingers merged, see Drawn core) with the other blocks from their schematics; "schematic" is the schematic alone; "model" is the real-number model with parameters from extracted-core runs (see Real-number model); "routed" is the placed and routed logic. The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -20 C, resistors and capacitors wcs) and ff_hot (1.32 V, 3.6 V, 85 C, bcs). Each whole-circuit bench picked its own trim code: 4 at tt, 6 at ss_cold, 1 at ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| function: code error against EN width over stage delay (LSB) | at most 2 | 0.74 | 0.91 | 0.81 | extracted | chain |
| LSB, stage delay over ten periods (ps) | 240 to 260 at tt | 248.7 | 375.5 | 176.2 | extracted | chain |
| EN width at 1.5 V (ns) | at least 8 | 10.50 | 10.86 | 10.49 | extracted | chain |
| EN width at 3.0 V (ns) | at most 64 | 56.42 | 58.24 | 56.07 | extracted | chain |
| width span (ns) | at least 40 | 45.9 | 47.4 | 45.6 | extracted | chain |
| DNL of the phase intervals with the latches' offsets (LSB) | within 0.5 | 0.0071 | 0.0820 | 0.0085 | extracted | dnl |
| DNL over 20 mismatch samples at tt (LSB) | within 0.5 | 0.062 (worst) | | | extracted | dnl |
| INL, 4 to 64 ns pulses of one height (1.2 V) through the comparator (LSB) | within 1.0 | 0.25 | 0.24 | 0.31 | extracted | inl |
| code-density INL over the full scale, 20 mismatch samples at tt (LSB) | within 1.5 | 0.109 (worst) | | | model | density |
| model against transistors, code at 1.53 to 2.98 V and at 244 ns of EN (LSB) | within 1 at tt | 1 | | | model, extracted | agreement |
| excess-bias readback at -20 and 85 C (mV) | at most 60 | 28.4 | 33.9 | 16.7 | extracted | readback |
| wake-up to the first valid code (ns) | at most 1000 | 635 | 635 | 635 | extracted | wake |
| power-down current, both supplies (uA) | at most 1 at ff_hot | 0.302 | 0.286 | 0.753 | extracted, routed | powerdown |
| analog power while converting (mW) | at most 0.9 at tt | 0.80 | 0.52 | 1.24 | extracted | power |
| bias start-up, worst case (ns) | at most 1000 | 334 | 363 | 339 | schematic | startup |
| bias current after start-up (uA) | at least 0.5 | 4.98 | 4.86 | 4.98 | schematic | startup |
| comparator jitter, estimate from .noise (LSB rms) | below 0.5 (stretch) | 0.13 | 0.06 | 0.24 | extracted core, schematic comparator | jitter |
| logic bench failures around the model | 0 | 0 | | | model | logic |
| unknown outputs after reset | 0 | 0 | | | RTL | reset |
| setup slack, slow and fast, 5% derate (ns) | at least 0 | 0.134 | | | routed | flow |
| hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.116 | | | routed | flow |
| router violations | 0 | 0 | | | routed | flow |
| hv gate voltage (V) | at most 3.3 |  |  | 3.51 | extracted | wake |
| hv drain-source voltage (V) | at most VDDH (3.6) |  |  | 3.76 | extracted | wake |
| lv gate voltage (V) | at most 1.65 |  |  | 1.63 | extracted | wake |
| lv drain-source voltage (V) | at most VDD (1.32) |  |  | 1.462 | extracted | wake |

The 1.5 V width rows take the chain's avalanche at re-arming, which has no afterpulses; the first 1.5 V avalanche is followed by afterpulses, and at ss_cold its EN is still high at the first of them and runs on to 37.3 ns (the code of that conversion is still judged against that EN). The LSB follows the ring's process corner at a fixed bias current, so the code gain differs between corners; the readback line is fitted for each corner, and a 276 ns pulse is overrange (code 1023) only where the stage delay is below 269 ps. The power-down current is the analog blocks from a transient plus the logic's leakage over the 336 cells of the routed netlist, the larger of two figures: 0.238 uA from the fast and slow Liberty views, which assume the logic on VDD, and an operating point of the routed netlist built from the kit's SPICE cells behind its supply switch (0.012 uA at ff_hot). Before the switch, the logic on VDD leaked 2.32 uA at ff and 85 C (design notes 64 and 67).

CI's run of 7205271 gave the same figures, and the next two statements are read from its run folders. The first code after a release is valid: the wake bench's first 3.0 V code reads 226, 153 and 317 at tt, ss_cold and ff_hot, and the chain's 3.0 V conversion 1.1 us after enable reads 226, 154 and 317. The INL and edge-delay rows take pulses of one height, whereas a SPAD's pulse rises to Vex, and the comparator's rise delay falls as Vex grows; in `agreement` the whole circuit's EN width at tt bends by up to 0.23 ns (0.9 LSB) from the straight line through its widths at 1.53 and 2.98 V.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| wrong conversions among six (afterpulses, avalanche at re-arming, 100 us wait, 276 ns pulse) | 0 | 0 | 0 | 0 | extracted | chain |
| INL codes that are not the floor of the frozen ring phase | 0 | 0 | 0 | 0 | extracted | inl |
| results during the wake timer or after enable drops mid-pulse | 0 | 0 | 0 | 0 | extracted | wake |
| releases without awake | 0 | 0 | 0 | 0 | extracted | wake |
| 3.0 V code after a release with the anode at Vex, change (LSB) | at most 2 | 0 | 1 | 1 | extracted | wake |
| stage delay at a fixed 5 uA, -20 to 85 C (ppm/K) | at most 200 | 149 | 186 | 79 | extracted | ring_tc |
| comparator edge-delay difference, change over -20 to 85 C (ns) | at most 0.3 | 0.069 | 0.230 | 0.049 | schematic | comparator |
| comparator edge-delay difference, 4 ns against 64 ns pulses of one height (1.2 V) (ps) | at most 75 | 0.9 | 2.9 | 0.3 | schematic | comparator |
| anode ramp fit residue (mV) | at most 15 | 1.92 | 2.25 | 1.94 | schematic | quench |
| comparator loop, smallest phase margin (degrees) | at least 45 | 74.8 | 72.9 | 76.6 | schematic | comparator_loop |
| bias loop gain margin (dB) | at least 6 | 8.28 | 7.88 | 8.62 | schematic | bias_loop |
| bias loop overshoot after a 2% current step (%) | at most 5 | 0.08 | 0.03 | 0.31 | schematic | bias_loop |
| done to write strobe (ns) | at least 3 | 5.17 | 6.08 | 4.36 | extracted | core |
| EN width at 1.5 V over 20 mismatch samples at tt, smallest (ns) | at least 8 | 8.66 | | | schematic | widths |
| EN width at 3.0 V over 20 mismatch samples at tt, largest (ns) | at most 64 | 58.10 | | | schematic | widths |
| width span over 20 mismatch samples at tt, smallest (ns) | at least 40 | 43.84 | | | schematic | widths |

The rows that CI ends with as open are in `signoff/pending` with their figures and causes: the comparator's fold PMOS and the latches' outputs break the device ratings at ff_hot. The stretch row for the converting power at every corner is missed at ff_hot (1.24 mW against 0.9).

The ring's period holds through a whole conversion. Its sinks and sources take their gates from two lines, `vbn` and `vbp`, each with a diode of its own fed from the bias current and a MIM filter; a transmission gate joins each line to its diode only while the ring is held, so the step of charge that the release puts on the lines stays on their filters and becomes part of the stage delay (design note 71). In the full-scale deck of `agreement` at tt (extracted core, CI's run of 34a1a95) the first ring periods are 0.997 of the period at the end of the conversion. The crossed corners of the specification's ranges are in `doc/crossed_corners.rst`.

## Drawn core

![hpw_core layout](doc/hpw_core.png)

`make layout` draws hpw_core from the kit's device generators into `build/layout/hpw_core.gds`, extracts it with `signoff extract` on `layout/extract.toml`, and merges parallel fingers with `scripts/merge_devices.tcl` into `build/extracted/hpw_core.merged.spice`, the netlist that both sign-off configurations simulate (823 transistors become 460; every wiring capacitance stays). `make layout-png` redraws the picture above. Neither the GDS nor the extraction is committed.

The ring's eight half-stages stand in one row with a dummy column at each end, the p halves on one side so that a linear gradient cancels; the eight phase tracks run as one bus with a grounded shield between every two tracks and at both edges; each latch hangs under its phase column; the flag logic, the freeze drivers and the write delay sit in the left column, with the bias row and the filters above them. Two bias rows hold the ring's diodes, the feeds of its two bias lines and the transmission gates that join each line to its diode while the ring is held. `run`, `runb` and `runc` drop beside the middle of the ring.

The figures below come from the same CI run of 0c25e68.

| Figure | Value | Source |
|---|---|---|
| area (um2) | 14,985 | drawn layout |
| DRC, LVS | pass | `signoff run signoff/hpw_core.toml` |
| spread of the eight phase nodes' wiring capacitance (limit 2%) | 0.77% | extracted, wires |
| largest coupling between two phase nodes (limit 2% of a node) | 1.38% | extracted, wires |
| core_dnl, DNL on the core alone (LSB, limit at most 0.5) | 0.0071 at tt, 0.0820 at ss_cold, 0.0085 at ff_hot | extracted, dnl |
| freeze skew, run falling to runb rising (ps) | 138 at tt, 241 at ss_cold, 87 at ff_hot | extracted, core |
| EN rising to run (ns) | 0.99 at tt, 1.72 at ss_cold, 0.67 at ff_hot | extracted, core |
| EN falling to freeze (ns) | 1.16 at tt, 1.91 at ss_cold, 0.80 at ff_hot | extracted, core |
| frozen-node drift over 200 ns (mV) | 41 at tt, 33 at ss_cold, 71 at ff_hot | extracted, core |

## Real-number model

`model/hpw_model.sv` is the macro's behaviour in SystemVerilog. The anode is a piecewise-linear real, carried as its value and slope since the last event, and `rtl/hpw_ctrl.sv` itself counts and decodes the model's ring. Every parameter can be set by a plus-argument (`+name=value`); the defaults are the extracted-core block runs of `agreement` at tt in CI's run of 34a1a95, with the eight stage delays set to their mean, 0.249 ns.

| Part | Behaviour | Parameters |
|---|---|---|
| quench | the anode is held at Vex while the SPAD conducts, steps down by `quench_drop` + `quench_drop_gain` Vex as it stops, then falls at `quench_slope` | slope from the anode ramp between 2.9 and 1.15 V; the step from the time a 1.5 V and a 3.0 V avalanche keep the anode above VREF |
| comparator | EN rises a + b/(Vex - VREF) after the anode passes VREF, and falls after it drops below by a delay taken between those of a short and a long pulse | the rise and fall delays of the same two avalanches |
| ring | the phase starts at 4 `start` after EN rises while armed; stage k takes it from k to k + 1 in `stage<k>` times the period table's scale at the time since EN rose (`period_at`, `period_scale`, linear between points, flat beyond them); it freezes `freeze` after EN falls | the stage delays and the table from the crossings of ph k - ph k+4 over the full scale in `benches/model_long.sp`, one table point a period; `start` and `freeze` from every crossing of the 3.0 V avalanche and its frozen pair voltages: `start` puts phase 8 on the fourth crossing, so the slow first transitions after the release move the start and not the ring, and `freeze` is walked from the last crossing before EN falls |
| clocks | ck0 and ck2 follow the crossings into phases 0, 4 and 2, 6 by `clock_lag` stages; a freeze within `clock_threshold` (0.3 of a stage, an estimate) of the crossing leaves the clock where it was | the ck0 and ck2 edges of the same run |
| flags | done `done_delay` after EN falls, wr `wr_delay` after done, the latches read the frozen phase `latch_delay` (0.6 ns, an estimate that only orders them before wr) after done | the same run |

`make model` builds it with Verilator into `build/model/hpw_model` (about 30 s), and `make model-run WIDTHS="9.3 31.4" VEX="1.5 3.0"` prints the code for each EN width and each excess bias; add `MODEL_ARGS="+stage0=0.25 ..."` for other parameters. Verilator runs the code-density sweep about eight times faster than Icarus; the logic's bench runs the same model under Icarus.

Two benches run the model under signoff:

- `density` (code_density_inl, 20 mismatch samples at tt) searches the trim code and then runs `benches/model_long.sp`: the macro without the logic, its anode held at 2.0 V through 1 kohm for 280 ns, 590 ns after enable, so that EN stays high past the full scale. It times every ring crossing of that pulse, about 1,090 at tt, and gives the model the stage delays averaged over the whole pulse and the period, one point a period, against the time since EN rose. It then ramps the EN width from 1.5 ns to 1030 stage delays in steps of a 17.37th of the mean stage delay, about 17,800 conversions shared by four runs of the model side by side (each takes every fourth width), drops the first and last codes with hits and code 1023, and reports the largest DNL and the INL of the cumulative counts. The quench and comparator keep their typical parameters there, because the ramp is set in EN width. Each sample writes the model's summed counts to `model_density.txt` in its run folder.
- `agreement` (model_agreement, tt) runs five decks side by side after the trim search: `benches/model_macro.sp`, the macro without the logic, for the quench, comparator and flag parameters, `benches/model_long.sp` for the ring's stage delays and period table as in `density`, and `benches/agreement.sp` three times, the whole circuit with the logic. Those convert avalanches at 1.53, 1.91 and 2.98 V in one deck, at 2.29 and 2.66 V in another, and in the third one avalanche at 2.0 V whose switch stays closed for 215 ns, which keeps EN high for about 240 ns, near the full scale. The host acknowledges as soon as `ready` rises; it is a bench part, a controlled source that copies `ready` onto `ack` through the bench's 1 kohm input, outside the macro. The bench then runs the model at the same excess biases and at the long pulse's EN width, prints both codes, and keeps the model's arguments in `model_arguments.txt` in its run folder for the datasheet's plot.

## Logic

`rtl/hpw_ctrl.sv` is checked three ways under signoff, each as a command bench with `no_corners`:

- `logic` (logic_bench): `tests/hpw_ctrl_bench.sv` in Icarus around the model. It freezes the model's ring in the middle of every fine phase, on both sides of every ph0 and ph2 crossing and inside their clock buffers' windows, at all fifteen carries into the high counter and at the overflow; it moves the clocks and the ph0 latch pair early for the downward correction, spreads the stage delays by up to 8%, lets the comparator's fall delay grow with the width, and runs overrange, afterpulses, ack and re-arm, enable dropped mid-pulse and the wake sequence. Each code is judged against the EN width walked over the model's own stage delays, never against a copy of the decode. It prints `failures` and `checks`.
- `reset` (logic_reset): `tests/hpw_ctrl_reset.sv`, the RTL alone in Icarus, sampled at every clk edge and output change from the first reset edge through two wakes, fails on any unknown or floating output.
- `flow` (logic_setup_slack, logic_hold_slack, logic_route_violations): `scripts/logic_flow.tcl` runs the kit's stock OpenROAD flow (`flow/config.mk`) with CORNERS slow and fast, a 5% derate, fill cells without decap and a clock tree within the Liberty fanout of 8, and prints the worst setup and hold slack over both corners and the detailed router's violations. `flow/hpw_ctrl.sdc` sets ck0 and ck2 at 1.39 ns, below the shortest ring period over the corners on the extracted core (1.402 ns, eight stage delays of `ring_tc` at ff_hot in CI's run of 34a1a95), ck2 a quarter period after ck0, clk at 50 MHz, and bounds the paths from the counter, the flag and the latch inputs into the result register by 1.94 ns: a done-to-write delay of 3.74 ns, below the shortest that `core` measures on the extracted core (4.36 ns at ff_hot in the same run), less 0.8 ns for the latches and 1.0 ns for a marginal Schmitt edge. The latch and Schmitt allowances are estimates, not measured. The crossings into clk are declared asynchronous. A synthesis hook lets ABC collapse the decode before mapping (design note 63). The placer spreads the cells evenly over the core, and each pin gets one access point in global and detailed routing, so the router needs four passes and the flow about two CPU minutes.

`make flow` runs the same script into `build/flow` and leaves the routed netlist in `build/flow/hpw_ctrl.routed.v`, which `powerdown` reads for the logic's leakage: the sum of Liberty leakage over every routed cell with the larger of the fast and slow views, and at every corner an operating point of the routed netlist from the kit's SPICE cells behind its supply switch in power-down, of which the larger is taken.

The logic runs on its own supply `vddl` behind `hpw_logic_power` (`spice/hpw_logic_power.spice`), a 100 um lv PMOS header with 2.4 pF of decoupling, off in power-down, with NMOS clamps that hold the logic's outputs low while it has no supply. The logic's enable input is `enl`, which rises a few nanoseconds after `vddl` is up, so the logic's asynchronous resets hold every flop while its supply comes up; at tt `powerdown` also ramps the switch with the routed logic behind it and checks that order (design note 67). Simulated from the kit's SPICE cells at ff and 85 C, the logic leaked 2.32 uA on VDD (design note 64), ten times its Liberty figure.

## Sign-off

This project needs `signoff`, the project's sign-off command, on PATH. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has met everything except the rows in `signoff/pending`, which CI prints.

`signoff/haapulsewidth.toml` includes the locked limits in `signoff/haapulsewidth.limits.toml`, lists the four leaf blocks (hpw_bias, hpw_quench, hpw_comparator and the drawn hpw_core) and defines the benches. `signoff/hpw_core.toml` includes `signoff/hpw_core.limits.toml` and signs off the drawn core alone: DRC, LVS, extraction, core_dnl, the wire-load rows and a planted layout fault. The whole-circuit benches are command benches (`scripts/run_bench.tcl`): each first searches the bias trim code at 27 C, prints it as `trim_code`, and then runs its deck with that code.

Four faults are planted, each a patch in `tests/faults/` that signoff applies to a copy of the project and whose first lines say that it is a deliberate test bug. All four were caught in the CI run above.

| Fault | Slip | Row it fails |
|---|---|---|
| `bias_pulldown_polarity.patch` | the power-down switch on the bias core's gate line takes en instead of enb, which holds the beta multiplier at zero current while enabled | bias_startup_current |
| `ring_hold_gate.patch` | the four low-held phase nodes' hold devices on busy instead of holdn, in the ring's schematic and the layout; the stage delays spread from 104 to 445 ps in the CI run above and the devices go on pulling the frozen ring | model_agreement (model) |
| `logic_correction_direction.patch` | the one-count correction near a ph0 edge runs the wrong way | logic_bench |
| `layout_shield_missing.patch` (hpw_core) | the phase bus loses its grounded shield between the ph3 and ph4 tracks | phase_wire_spread |

## Set-up

On a fresh machine of this kind, from a clone of the project:

```
bash .ci/setup
make test
```

The first installs the Debian packages the project uses and checks for ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD, Magic, tclsh, signoff, the ihp-sg13g2 kit under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`. The second builds the logic, the model, the layout and the routed logic, runs the project's tests, and then runs `signoff run` on each configuration in `signoff/`, four jobs at a time, with `hpw_core` starting as soon as the layout is built. CI runs both through `.ci/run`, which also prints `signoff/pending` and the CPU total.

`make sim` draws and extracts the core if it is not built yet, runs the whole circuit at tt with the extracted core, and prints the codes for avalanches at 1.5, 2.25 and 3.0 V. It took 2.0 minutes on one core here (1.8 CPU minutes) on commit 14e21b6, with codes 42, 135 and 226 for EN widths of 10.57, 33.64 and 56.41 ns.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V | core, ring, latches, logic |
| VDDH | supply | 3.3 V | bias, quench bias, comparator |
| ANODE | analog | VDDH | SPAD anode, 0 to 3.0 V |
| VREF | analog input | VDDH | comparator threshold, 1.1 V from the chip |
| clk | input | VDD | 50 MHz system clock for the wake sequence and `ready` |
| rst_n | input | VDD | asynchronous reset |
| enable | input | VDD | 1 wakes the macro, 0 powers it down |
| trim[2:0] | input | VDD | bias resistor trim, set once at 27 C to the code whose bias current is nearest 5 uA |
| ack | input | VDD | clears `ready` and re-arms the core |
| awake | output | VDD | wake sequence done |
| ready | output | VDD | a new code is held, synchronous to clk |
| code[9:0] | output | VDD | 7-bit count and 3-bit fine phase, 1023 at overrange |

## Operation

Set `trim[2:0]` once for each part at 27 C, to the code whose bias current is nearest 5 uA (4 at tt, 6 at ss_cold and 1 at ff_hot in the trim searches of the CI run above); the EN widths scale inversely with that current, so the width rows hold only with that code. Raise `enable`, and release `rst_n`, only once VDD and VDDH are within their ranges, because the wake timer counts clk cycles and does not watch the supplies.

After `enable` rises the bias starts, and a wake timer of 24 clk cycles runs with the core disarmed. When the timer ends the core is armed and `awake` rises. A rising EN that finds the core armed starts the ring from a held state; a pulse that rose before arming is ignored whole. When EN falls the ring freezes, even if an afterpulse raises EN again a fraction of a nanosecond later, the latches sample it, and the result is written 4.4 to 6.1 ns (ff_hot to ss_cold) later on the core's `wr` strobe. `ready` then rises two clk edges after the write. Pulse `ack` to clear `ready`; the core is armed again once `ready` has been low for one clk cycle and `ack` is released. Afterpulses and dark counts while a result waits are ignored.

While `enable` is low, writes are blocked, `ready` is cleared, EN is held low and a weak device holds the anode low. Codes above 1019 read as 1023 (overrange).

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: hpw_bias, hpw_quench, hpw_comparator, hpw_ring, hpw_latch, hpw_logic_power (the logic's supply switch); hpw_core and hpw_macro are the levels above |
| `layout/` | `hpw_core.tcl`, the Magic script that draws the core; `extract.toml`, read by `make layout` for the extraction; `plot.py`, the picture |
| `rtl/hpw_ctrl.sv` | conversion control |
| `model/` | `hpw_model.sv`, the real-number model of the macro; `hpw_model_run.sv`, its driver for lists of widths or excess biases and for the code-density ramp |
| `flow/` | the OpenROAD flow's design configuration, constraints and hooks for the conversion control |
| `benches/` | ngspice decks; `macro_bench.inc` holds the whole-circuit bench parts |
| `scripts/` | bench driver, measurement procedures, the model's runs, the logic's flow and leakage, the logic bench driver, the finger merge, the crossed-corner runner and the datasheet's plots (Tcl) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | tests of the scripts and the logic, the logic's bench around the model and its reset test; planted faults |
| `doc/` | the datasheet and its plots, design review table, crossed corners, design notes and the layout picture |

## CPU time

CI's run of commit 0c25e68 on a clean clone took 22.2 minutes of wall time and 161.4 CPU minutes on this machine (8 cores), within the 35 minutes that CI aims at. `make test` first built the layout, the model and the routed logic side by side (the flow took 48 s), while `signoff/hpw_core.toml` ran alongside (PASS). `signoff/haapulsewidth.toml` then simulated its rows for 19.0 minutes and its three planted faults for 2.5 minutes. The ring hold-gate fault rebuilds the layout and reruns `agreement`.

The rows are bound by CPU. signoff runs eight benches at once, and `readback`, `agreement` and each density sample's model start processes of their own. A whole-circuit deck costs about 1.4 CPU seconds for each nanosecond in which the ring runs and about 8 s for each 100 ns in which only the clock ticks (a readback deck at tt on an earlier drawing of the core, profiled by stopping the transient every 100 ns), and each one first spends about 50 s on the 600 ns wake. The density run's 20 full-scale ring decks and the locked rows' conversions take most of the time: the readback's seven codes at three temperatures and three corners, the chain's 276 ns pulse and the INL's eight pulses. The benches keep their events as close as the circuit allows. Each result is acknowledged 5 ns after `ready` can rise at the slowest corner, block decks with long quiet spans cap the time step at 50 to 200 ps rather than at the print step, and signoff starts the benches in the order of the rows, with the project's corner rows for power first among its own.

The table gives the wall time of each bench in the same run, from the first to the last file of its run folder. More processes than cores ran while `readback`, `agreement` and the density samples ran, so a bench's CPU time is often below its wall time. The whole-circuit benches carry the trim search (about 6 s).

| Bench | tt (min) | ss_cold (min) | ff_hot (min) | Simulated |
|---|---|---|---|---|
| readback | 7.3 | 6.9 | 9.6 | three decks of 1.47 us, at -20, 27 and 85 C, side by side |
| chain | 5.1 | 4.6 | 6.1 | 102 us with the clock paused for 100 us |
| wake | 4.6 | 4.2 | 5.8 | 1.72 us; at ff_hot with every node saved for the device ratings |
| inl | 4.2 | 3.9 | 4.8 | 0.5 us of quench slope, then 1.61 us with eight pulses |
| agreement | 4.5 | | | five decks side by side: the macro without the logic for 0.84 and 0.94 us, and whole-circuit decks of 0.97, 0.86 and 0.90 us |
| power | 2.2 | 2.1 | 2.6 | 0.7 us |
| powerdown | 2.3 | 2.3 | 1.3 | 2.0 us, an operating point of the routed logic behind its switch, and at tt a 20 ns ramp of the switch |
| core | 2.2 | 1.6 | 1.9 | core alone, 0.4 us, time step at most 100 ps |
| flow | 1.9 | | | the stock OpenROAD flow, about 2 CPU minutes; `make flow` runs it once more before sign-off |
| ring_tc | 0.9 | 0.8 | 1.0 | five runs of 20 ns, core alone |
| jitter | 0.8 | 1.0 | 1.5 | core, quench and comparator, 80 ns and a noise analysis |
| startup | 1.0 | 1.0 | 1.0 | bias alone, eleven copies side by side in one deck with KLU, 12.5 us, time step at most 10 ns; about 0.5 CPU minutes with the trim search |
| comparator, bias_loop, quench, comparator_loop | up to 0.4 | up to 0.4 | up to 0.4 | blocks alone |
| dnl | 0.3 | 0.3 | 0.3 | 18.5 ns, each corner and 20 mismatch samples at tt, 6.0 minutes for the samples in all |
| density | | | | the macro without the logic for 0.94 us, its ring running for 280 ns, and about 17,800 model conversions a sample in four runs side by side, 38.7 minutes for 20 samples in all |
| widths | | | | 20 mismatch samples at tt, a few seconds each |
| logic, reset | 0.0 | | | Icarus, about 3 s and under 0.1 s |

A density sample took 1.4 to 3.3 minutes beside the other benches, almost all of it the 0.94 us deck; the model's four runs made 3,600 to 7,200 conversions a second. A whole-circuit deck that stops with "Timestep too small" runs once more with ngspice's own time-step tolerance for XSPICE decks, which costs up to three times as long. Each bench prints the count as `decks_rerun`; in this run no deck was rerun. `make sim` took 2.0 minutes on one core on commit 14e21b6, and `make model-run` runs well under a second once `make model` (30 s) has built the model.
