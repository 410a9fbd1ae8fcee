Design review
=============

The plan of haapulsewidth was checked before design work against the specification and
its locked limits, by working concrete cases through it; entries 15 to 18 come from a
second reading of the plan. Each entry gives the failing case, its severity, the fix or
the reason for none, and the bench or row that covers it. The figures in the failing cases
are worked out from the plan's own figures, not simulated; the measured figures are in
the README, from the CI run that it names. A row name is a row of
``signoff/haapulsewidth.toml`` or of the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - rsil spreads 14%, so an untrimmed bias gives 0.865 of the tt current at ss_cold and
       1.175 at ff_hot: the 3.0 V width reaches 66 ns (limit 64) or the span falls to 39.5 ns
       (limit 40).
     - serious
     - 3-bit trim of the bias resistor in steps of about 5%, chosen at 27 C by a search on
       the bias current at the start of every bench that runs the bias.
     - ``chain`` (width_low, width_high, width_span); every command bench prints trim_code
   * - 2
     - The stage delay follows the next stage's threshold (-2000 ppm/K), so the 27 C line
       reads 3.0 V about 200 mV high at 85 C.
     - serious
     - Ring starved equally from both rails with rail-to-rail nodes, so the rising and the
       falling slew sum to VDD and the period does not follow the threshold.
     - ``ring_tc`` (ring_tempco, 200 ppm/K), ``readback`` (excess_bias_readback)
   * - 3
     - A frozen ring drifts during long waits, a clk-domain release is too late, and an
       afterpulse 35 ns after EN falls overwrites a result.
     - serious
     - ``busy`` and ``done`` flags set by EN edges in the core, an actively held ring,
       start only on an EN edge that finds the core armed, ``full`` blocks writes until
       ``ack``.
     - ``chain`` with afterpulses and a 100 us wait (function, conversions_right)
   * - 4
     - The 7-bit counter wraps after 128 periods, so a 260 ns pulse reads as code 16.
     - serious
     - Sticky carry; the code saturates at 1023.
     - ``chain`` 276 ns pulse (conversions_right); RTL test of the conversion control
   * - 5
     - ``enable`` falling mid-pulse looks like the end of a conversion, and at release a
       floating anode gives a spurious pulse.
     - serious
     - Result writes blocked and ``full`` cleared while ``enable`` is low, a weak hv NMOS
       holds the anode low in power-down, ``awake`` only after the timer with the core
       armed.
     - ``wake`` (wake_up, wake_writes_in_power_down)
   * - 6
     - Full-VDDH swings at 3.6 V exceed the hv devices' 3.3 V rating.
     - serious
     - No device sees more than its own supply across any two terminals; NMOS power-down
       switches are driven from VDD levels.
     - replaced by entries 19, 20 and 29 (the device-rating rows of ``wake`` at ff_hot)
   * - 7
     - Single-shot codes carry up to 1 LSB of quantization, so an endpoint INL of a perfect
       converter reads up to 1 LSB.
     - serious
     - INL from the unquantized ring phase at the freeze, with a check that each code is
       its floor, on widths that are never multiples of the LSB.
     - ``inl`` (inl, inl_code_floor)
   * - 8
     - The flow's decap fill leaks 1.13 uA at ff_hot.
     - serious
     - Fill cells without decap; logic leakage summed over the routed netlist with the
       larger of the fast and slow views.
     - power_down_current (``powerdown``); ``flow`` places fill without decap
   * - 9
     - The shortest ring period at ff_hot can be 1.49 ns, below the planned 1.6 ns.
     - minor
     - The SDC sets the ring clocks at 1.39 ns, below the shortest period measured over the
       corners (1.402 ns); registered carry.
     - ``ring_tc`` prints period_min_ns; logic_setup_slack and logic_hold_slack (``flow``)
   * - 10
     - Counter and flag on complementary phases leave both clocks mid-rail at one freeze.
     - minor
     - Flag on ph2, Schmitt buffers on ph0 and ph2.
     - RTL test of the conversion control (freezes on every phase); ``inl``
   * - 11
     - The simulation plan takes about 160 CPU minutes.
     - minor
     - Eight INL widths, ``minutes`` on long benches, measured times in the README.
     - CI log times (README, CPU time)
   * - 12
     - At ss_cold a 3.0 V conversion takes about 125 ns to ``ready``, not 100 ns.
     - minor
     - 150 ns budgeted; the wake bench converts at 3.0 V.
     - ``wake`` (wake_up)
   * - 13
     - A 64 ns pulse from the SPAD model needs up to 3.6 V of excess bias.
     - minor
     - INL pulses are anode-like PWL waveforms within 0 to 3.0 V.
     - ``inl``
   * - 14
     - A 1.5 ns avalanche switch adds 1.5 ns to every width.
     - minor
     - 200 ohm switch closed for 0.5 ns.
     - ``chain``
   * - 15
     - After ``ack``, ``ready`` stays high for old data through the synchroniser, and an
       avalanche 1 ns after arming can set ``full`` again between two clk edges, so
       ``ready`` never falls.
     - serious
     - ``ack`` clears ``full`` and both synchroniser flops at once; the core is armed only
       after ``ready`` has been low for one clk cycle and ``ack`` is released.
     - ``chain`` avalanche 1 ns after re-arming (conversions_right); RTL test
   * - 16
     - No check times the decode path into the result register: at the slow corner a
       write a few ns after ``done`` can store a mix of old and new bits.
     - serious
     - The write strobe ``wr`` comes at least 3 ns after ``done``; the flow must constrain
       every counter, flag and latch path to the result register by the shortest
       done-to-write delay measured at each corner, less the latch and Schmitt delays.
     - done_to_write (``core``); the flow bounds those paths by 1.94 ns
       (logic_setup_slack)
   * - 17
     - An avalanche during wake-up arms nothing but sets ``full``, so ``awake`` never rises.
     - serious
     - The core stays disarmed until the timer ends, is then armed, and ``awake`` rises from
       that latched fact even if a conversion has started.
     - ``wake`` avalanche in the timer window and 1 ns after arming (wake_awake_missing)
   * - 18
     - Blocks that each meet a readback budget can together exceed 60 mV: 52 mV of ring
       drift, 10 mV of comparator skew and 15 mV of ramp residue add to 77 mV.
     - serious
     - Stage-delay target tightened to 200 ppm/K, quantization (8 mV) added, and the linear
       sum of the budget held below 60 mV.
     - ``ring_tc``, ``comparator``, ``quench``; ``readback`` on the whole circuit

Second round
------------

The first cut was read again as a design review (netlists, benches and the figures of its
CI run), and the plan's sections on the drawn core, gate ratings and simulation cost were
checked in the same way. Entries 19 to 25 are repairs of the first cut, entries 26 to 31
findings on the plan. The measured figures behind each fix are in the design notes that
the entry names and in the README's results, with the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - At ff_hot (VDDH 3.6 V) the bias level shifter, its power-down PMOS and its start-up
       latch hold 3.6 V from gate to source, above the 3.3 V that the SG13G2 process
       specification (sections 2.4 and 2.5) allows on an hv gate, and ``enh`` dips 0.3 V
       below ground.
     - serious
     - Cascode rails at a third and a half of VDDH from a diode string; a cascoded level
       shifter; the start-up latch on VDD with the kick mirrored from VDDH; the core's
       NMOS side cascoded (notes 17 to 19).
     - ``wake`` at ff_hot (hv_gate_voltage, hv_drain_source_voltage); ``startup``
   * - 20
     - A held-high phase node reaches 1.52 V at ff_hot (VDD 1.32 V) for 436 ps: the
       latches precharge at re-arming while the ring is held, and their input channels
       return their charge into the node.
     - serious
     - The strobe runs from ``done`` to ``wr``, so evaluation and precharge both fall on the
       frozen, floating ring; half-width kickback neutralisers; smaller input pair
       (note 35). The probe then found the freeze devices' charge on ``tsw`` and ``bsw``
       and floating stack nodes in the latch, flops and Schmitt triggers (notes 36, 37).
     - ``wake`` at ff_hot (lv_gate_voltage, lv_drain_source_voltage)
   * - 21
     - The comparator's transimpedance inverter and the bias loop are feedback circuits
       with no stability run.
     - serious
     - ``comparator_loop`` breaks the inverter's loop at a 25 ohm rsil link by double
       injection, at balance and 5 and 20 mV off it (note 29); ``bias_loop`` measures the
       beta multiplier's return ratio and a current step.
     - comparator_stability, bias_loop_gain_margin (at least 6 dB) and bias_loop_step (at most 5% overshoot), every corner
   * - 22
     - ``dnl`` takes the free-running pair crossings, which leaves out each latch's own
       offset.
     - moderate
     - Eight latches of the same design, drawn in the same mismatch sample, are strobed on
       a slow input ramp; each crossing moves by its two latches' offsets over the
       measured slew, and each interval takes the worse choice.
     - ``dnl`` (dnl, dnl_mismatch, core_dnl); dnl_ring_lsb printed beside it
   * - 23
     - ``jitter`` divides by a fixed 32.5 mV/ns and 250 ps.
     - minor
     - The deck measures the corner's quench slope and stage delay on 5 uA bench currents;
       their product, and so the jitter in LSB, does not depend on the trim.
     - ``jitter`` (comparator_jitter, stretch)
   * - 24
     - The 1.5 V width has 1.4% margin at ff_hot and the 3.0 V width 4.6% at ss_cold, and
       a mismatch run shows the comparator offset (22 mV, 1 sigma) and the quench mirror
       (4.7%) moving the widths by far more.
     - serious
     - Larger quench mirror (ratio 1.31) with gate-charge compensation, larger comparator
       input pair and fold mirrors, VREF at 1.1 V (notes 25 to 28).
     - width_low, width_high, width_span at every corner; the same three over 20 samples
       at tt (``widths``)
   * - 25
     - CI took 212 CPU minutes and 40 minutes on 8 cores; readback at ff_hot alone took
       29 minutes.
     - serious
     - Avalanches spaced by the widest EN at ss_cold plus 120 ns; the readback
       temperatures run as three processes; the device-rating probe runs once, in
       ``wake`` at ff_hot; ``make sim`` has its own deck of three avalanches.
     - the CPU total printed at the end of ``.ci/run`` (README, CPU time)
   * - 26
     - The project's device-voltage row compared every pair of terminals with VDDH, so it
       would pass an hv gate at exactly 3.6 V.
     - serious
     - One row for each rating: hv gate at most 3.3 V, hv drain-source at most VDDH, lv
       gate at most 1.65 V, lv drain-source at most VDD, each against every device of the
       macro in power-down, release, wake, conversion and an enable dropped mid-pulse.
     - hv_gate_voltage, hv_drain_source_voltage, lv_gate_voltage, lv_drain_source_voltage
   * - 27
     - A row of "at most VDD at any instant" fails on every fast edge, which overlap
       capacitance lifts past the rail for picoseconds.
     - serious
     - A pair above its rating is judged by the largest voltage it holds for 100 ps, read
       on a 10 ps grid; ``tests/test_devices.tcl`` checks a 40 ps spike against a 300 ps
       plateau.
     - the four device-rating rows
   * - 28
     - Once hpw_core is the drawn block, LVS cannot find hpw_ring and hpw_latch, and the
       ring's 3 fF wire estimates are ideal elements.
     - serious
     - hpw_core's schematic is its own file with the ring's and the latch's files; the
       wire estimates are gone and the ring's fixed load is its drawn wiring.
     - DRC and LVS of ``signoff/hpw_core.toml``
   * - 29
     - An edge track of the phase bus beside a static shield sees about twice the
       switching coupling of an inner track, about 0.1 LSB of DNL, while the total
       capacitances stay equal.
     - moderate
     - A grounded shield between every two phase tracks and at both edges.
     - core_dnl; phase_wire_spread and phase_wire_coupling (``wires``); the planted fault
       that leaves one shield out
   * - 30
     - Later work adds the model, the logic flow and three faults, and a machine may have
       2 cores against CI's 120 minutes.
     - serious
     - As entry 25, with the longest decks shortened first; a relaxed solver tolerance only
       with a run that shows the codes unchanged (none is relaxed here).
     - the CPU total printed at the end of ``.ci/run``
   * - 31
     - The kit has no Liberty view at ff and 85 C, so the logic's power-down leakage from
       the fast (-40 C) and slow (125 C) views does not bound ff_hot.
     - minor
     - An operating point of the routed netlist from the kit's SPICE cells, behind the
       logic's supply switch, at every corner; the larger of it and the Liberty sum counts.
     - power_down_current (``powerdown``)

Drawn core in the whole circuit
-------------------------------

The first CI run with the drawn, extracted core in every whole-circuit bench missed
function, width_span, chain_conversions, wake_up, excess_bias_readback and inl at some
corners. Entries 32 to 36 are the causes found in those runs and their repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - ``busy`` and ``holdn`` run side by side across the ring and couple 46 fF; at release
       ``holdn`` rises to 1.42 V and holds the low phase nodes for a nanosecond, and codes
       read 2.4 to 3.3 LSB low at tt.
     - serious
     - A free track between the two lines and a 4x ``holdn`` driver (note 55).
     - function, chain_conversions; ``core`` (hold state, latch errors)
   * - 33
     - ``runb`` from a 4x inverter freezes the PMOS side 0.5 ns after the NMOS side
       (freeze_skew_ps 516 at tt), and two latches read a half-frozen ring wrong.
     - serious
     - 16x drivers on ``run`` and ``runb`` behind the NOR and a 4x inverter, so release and
       freeze pass the same chain (note 55).
     - ``core`` (freeze_skew_ps printed, latch errors); function
   * - 34
     - The chain's first afterpulse raises EN 0.4 ns after it fell at tt; a flop clocked on
       EN falling misses the runt and the ring runs on through two afterpulses (code 146
       for 42).
     - serious
     - ``done`` is a latch set while EN is low after ``busy``, through six inverters that
       match the busy flop's clock path (note 55).
     - chain_conversions; function at tt
   * - 35
     - The quench cascode's 256 um2 bypass charges at 1 uA and is still rising 300 ns after
       the bias current appears: the first pulses after a release come out three times
       too long, and the quench-slope deck of ``inl`` stops at tt.
     - serious
     - A 2 uA cascode mirror and a 64 um2 bypass; ``vcas`` settles 100 ns after the bias
       current (note 54).
     - wake_up, width_low, inl; ``quench`` and ``widths`` unchanged
   * - 36
     - Magic writes each finger as a transistor, so the extracted core has 794 transistors
       against about 350 instances, and CI took 325 CPU minutes.
     - serious
     - The project's extracted netlist merges parallel fingers with ``m`` (note 56).
     - the CPU total printed at the end of ``.ci/run``
   * - 37
     - The ring's bias lines drift while the ring runs: on the extracted core alone at tt,
       with an ideal 5 uA into ``iring``, the period grows 1.3% over the first 80 ns of a
       conversion and 2.1% over 200 ns, as the switching couples into ``iring`` and
       ``vbp``. The code bends against the width: 1.7 LSB low at 56 ns on ff_hot, INL 1.08
       LSB on ss_cold and 1.04 on ff_hot, and a 300 ns pulse 7 LSB low on ss_cold (note 57).
     - serious
     - Gates join each line to its diode only while the ring is held, so the lines keep
       the step of charge that the release puts on them and the period holds through the
       conversion (note 71).
     - code_density_inl, model_agreement, inl, chain_conversions
   * - 38
     - At ss_cold the ring's ``iring`` filter (1.4 pF on a 0.48/1 um diode) and then
       ``vbp`` are still settling 525 to 590 ns after enable, so the first conversion after
       a release reads 3 to 13 LSB low (note 57).
     - serious
     - Each line has a diode of its own at about 21 and 42 uA, fed from ``iring``, so the
       lines charge within about 150 ns of the bias current at ss_cold (note 71).
     - function, wake_code_change, chain_conversions

Model and logic
---------------

The real-number model, the logic's bench around it and the stock OpenROAD flow were run
against the specification's model and logic rows. Entries 39 to 45 are the faults found
there, each with the failing case.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - With the clock buffers 0.3 of a stage early, a ring frozen at phase 1023.85 (EN
       width 251.243 ns) reads 1023 where 1019 is due: the counter's overflow flag
       saturates the code from the raw count, ahead of the one-count correction (note 61).
     - minor
     - The 128th period sets an eighth count bit, and only a ck0 edge after it sets
       ``overflow``.
     - logic_bench
   * - 40
     - In the first model an avalanche while EN is high did not extend EN under Icarus 13:
       a waiting thread of a forked automatic task read a later call's argument. A 20 ns
       pulse with a second avalanche 8 ns later gave 20.0 ns of EN, not 28 ns (note 62).
     - serious
     - Every delayed event of the model is a nonblocking assignment of its own number,
       checked when it lands; the model has no ``fork``.
     - logic_bench (afterpulses)
   * - 41
     - The decode synthesised as written is 4.58 ns deep at the slow corner against a
       write budget of 1.97 ns; the flow misses setup by 2.55 ns (note 63).
     - serious
     - ABC collapses the 17-input decode before mapping; 315 cells, setup slack 0.131 ns.
     - logic_setup_slack
   * - 42
     - Simulated from the kit's SPICE at ff and 85 C, the routed logic leaks 2.26 uA in
       power-down, ten times its slow Liberty view, so the power-down current is 2.68 uA
       against 1 uA (note 64).
     - serious
     - The logic runs on ``vddl`` behind a 100 um header switch, cut in power-down, with
       its outputs clamped low and its enable released after ``vddl`` is up (note 67).
     - power_down_current; the ramp check in ``powerdown``
   * - 43
     - The model's first calibration took the short avalanche 10 ns after the long one's
       anode reached ground, while the sink's mirror was still leaving triode; its EN came
       out 0.5 ns longer than in a conversion that follows another, and the model read 3
       LSB high at 1.53 V.
     - minor
     - The short avalanche finds the anode at ground for 80 ns, as in the whole circuit;
       the model then agrees within 1 LSB.
     - model_agreement
   * - 44
     - With the logic behind its supply switch, its enable rises 6.4 ns after the pin at
       tt. The benches released enable 5 ns before a clk edge, so the logic armed one clk
       period later, the wake bench's avalanche aimed 1 ns after arming was lost, and
       wake_up read 1485 ns at tt (note 67).
     - minor
     - The whole-circuit decks release enable 15 ns before a clk edge; in use the switch
       adds at most one clk period (20 ns) to the wake-up.
     - wake_up; ``make sim`` codes unchanged
   * - 45
     - ``density`` timed stages over 4.65 ns on an ideal 5 uA and ``agreement`` stopped at
       56 ns, so neither saw the ring slow (note 71).
     - serious
     - Both run the macro's ring over the full scale.
     - code_density_inl, model_agreement
   * - 46
     - After 10 to 25 ns of power-down the start-up latch was half set and its detector
       charged; the bias restarted in 1684 ns at ss_cold (note 73).
     - serious
     - An lv PMOS sets the latch; an NMOS empties the detector.
     - bias_startup_time
   * - 47
     - With ``enable`` and ``rst_n`` high through a slow supply ramp, the wake timer can arm
       the converter before the comparator's bias is up, and a code can be written with no
       avalanche.
     - minor
     - Raise both only once the supplies are in range (datasheet, Power-up).
     - no bench; a rule of use (note 74)
