# Logic supply switch

## Cause

The routed logic sat on VDD in power-down. Simulated from the kit's SPICE cells, its 325 cells leaked 2.32 uA at ff_hot, and with the analog blocks' 0.43 uA the power-down current was 2.75 uA against the limit of 1 uA (see Logic leakage at ff and 85 C). No setting of the flow removes a factor of ten, so the logic's supply has to be cut.

## Fix

The logic now runs on its own supply vddl behind `hpw_logic_power`, a header switch placed in the macro. You can find the devices and their reasons in the block's netlist. The table gives the main ones.

| Part | Device | Reason |
|---|---|---|
| Header | lv PMOS, 100 um / 0.3 um | 54 ohm at ss and -20 C, so an estimated 0.1 mA of counter current at the ring rate drops 5 mV. L = 0.3 um leaks 0.4 nA/um at ff and 85 C, a quarter of minimum length for the same on-resistance |
| Decoupling | cap_cmim, 40 um x 40 um (2.4 pF) | about twenty times the estimated 0.1 pF that the counter switches in one ring period |
| Header gate | inverter from ena | at VDD in power-down, so the header is off |
| vddl sense | lv PMOS 1 um / 0.13 um against lv NMOS 0.3 um / 1 um, gated by ena | trips only after vddl passes 95% of VDD, and draws no current in power-down |
| Sense delay | rppd 10 kohm, cap_cmim 0.15 pF | about 1 ns of extra margin |
| Enable gate | NOR of the delayed sense and enb, two inverters | enl rises after vddl is up and falls with enable |
| Output clamps | lv NMOS 0.3 um / 0.13 um on arm, awake, ready, c9 to c0 | gates on the inverse of enl, so the outputs stay low until the logic is enabled and held in reset |

Note that enl, not the enable pin, drives the logic's enable input. The logic's asynchronous resets follow rst_n & enable inside the RTL, so every flop is held in reset while vddl comes up, and the outputs are clamped until then.

The `powerdown` bench now simulates the routed netlist at every corner with its VDD pins on vddl, behind the switch in its power-down state, and reports as `logic_spice_ua` the current that VDD feeds to the switch and the logic together. At tt it also raises enable with rst_n high and checks that vddl reaches 95% of VDD before enl crosses VDD/2, and that the logic's outputs stay low throughout.

The bench still takes the larger of the Liberty sum and the SPICE figure for the logic. With the switch the Liberty sum (0.232 uA) is now the larger by a factor of twenty, because it assumes the logic on VDD.

## Release against the clock

At tt enl rises 6.4 ns after enable. The benches released enable 5 ns before a clk edge, so the logic now left reset one clk period later than before and armed at 745 ns instead of 725 ns in `wake`, and the avalanche aimed 1 ns after arming came before it: the first release gave no code, and `wake_up` read 1485 ns at tt. In use the release is not aligned to clk, and the switch adds at most one clk period (20 ns) to the wake time. The whole-circuit decks now release enable 15 ns before a clk edge (`wake` at 190 ns, the others at 50 ns), so the logic's enable meets that edge at every corner and each avalanche still comes where the deck aims it.

The header's drop while the counter runs at the ring's rate is an estimate (0.1 mA through 54 ohm): a transient of the routed logic counting behind the header was started and stopped unfinished, because it ran too long.

## Runs

All figures come from the extracted core with the schematic blocks.

| Figure | Before | After | Run |
|---|---|---|---|
| logic_spice_ua at ff_hot | 2.32 uA | 0.0117 uA | `powerdown`, ff_hot |
| current_ua at ff_hot | 2.75 uA | 0.670 uA | `powerdown`, ff_hot |
| analog_ua at ff_hot | 0.43 uA | 0.438 uA | `powerdown`, ff_hot |
| logic_spice_ua at tt | not simulated | 0.00034 uA | `powerdown`, tt |
| current_ua at tt | | 0.248 uA | `powerdown`, tt |
| vddl_rise_ns | | 4.06 ns | `powerdown`, tt |
| enl_rise_ns | | 6.40 ns | `powerdown`, tt |

`signoff sim signoff/haapulsewidth.toml wake --corner tt` gave wake_ns = 1485 ns (arm at 745 ns) with the release 5 ns before a clk edge, and 635 ns at tt, ss_cold and ff_hot with the release 15 ns before it, with no result in power-down and awake after every release. At ff_hot the device ratings read 3.511 V (hv gate), 3.761 V (hv drain-source), 1.614 V (lv gate) and 1.470 V (lv drain-source), the new devices adding no higher figure. `make sim` gave codes 42, 136 and 227 as before.

The "before" figures are from `powerdown` at ff_hot in CI's run of c40b331. The after figures are from `signoff sim signoff/haapulsewidth.toml powerdown --corner ff_hot` and `--corner tt` on the routed netlist of `make flow`.

CI's run of cec1c9d on a clean clone gave the same power-down figures (0.670 uA at ff_hot, 0.248 uA at tt, 0.239 uA at ss_cold), wake_up of 635 ns at every corner, and codes 46, 93, 140, 186 and 224 in `agreement`, within 1 LSB of the model.
