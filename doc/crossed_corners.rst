Crossed corners
===============

The locked corners tie process, supplies, temperature and passives together: tt, ss_cold
(ss, 1.08 V, 3.0 V, -20 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 3.6 V,
85 C, bcs). Each block's shortest bench was also run once, outside CI, at the crossings
that the specification's ranges allow. The crossings are not corners of CI and the locked
corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD, VDDH
     - Temperature
     - Resistors, capacitors, bipolars
   * - ss_cold_high
     - ss
     - 1.32 V, 3.6 V
     - -20 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V, 3.0 V
     - 85 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V, 3.6 V
     - 85 C
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08 V, 3.0 V
     - -20 C
     - bcs

``tclsh scripts/crossed.tcl`` writes ``build/crossed/crossed.toml``, which includes
``signoff/haapulsewidth.toml`` and adds the four crossings, and runs
``signoff sim build/crossed/crossed.toml BENCH --corner CROSSING --samples 0 --out build/signoff/crossed.BENCH.CROSSING`` for each
bench and crossing, four at a time, with one log each in ``build/crossed``. Pass pairs of
bench and crossing to run only those.

Blocks
------

Every figure below is from the schematic of the block, from the command above; the quench
and widths rows were run again after the quench's cascode bias changed (design note 54),
and the startup and bias_loop rows after the bias's start-up changed (design note 73).
At ss_cold_high the quench bench printed a residue of 0.47 mV, which ``signoff sim`` did
not take as a row value because it lies far below the 15 mV limit; the table gives the
figure as the bench printed it, in mV. The
trim code is the one that the startup bench's own trim search picked at 27 C.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ff_hot_wcs
     - ss_cold_bcs
   * - startup, trim code
     -
     - 6
     - 2
     - 6
     - 2
   * - startup, settling (ns)
     - at most 1000
     - 317
     - 320
     - 336
     - 349
   * - startup, bias current (uA)
     - at least 0.5
     - 4.99
     - 5.17
     - 5.05
     - 5.11
   * - bias_loop, gain margin (dB)
     - at least 6
     - 7.97
     - 8.50
     - 8.60
     - 7.83
   * - bias_loop, step overshoot (%)
     - at most 5
     - 0.05
     - 0.14
     - 0.22
     - 0.03
   * - quench, ramp residue (mV)
     - at most 15
     - 0.47
     - 3.80
     - 2.17
     - 1.66
   * - quench, compliance (V)
     - below VREF (1.1)
     - 0.244
     - 0.256
     - 0.257
     - 0.239
   * - comparator, edge-delay difference change over -20 to 85 C (ns)
     - at most 0.3
     - 0.077
     - 0.060
     - 0.050
     - 0.250
   * - comparator, edge-delay difference, 4 against 64 ns (ps)
     - at most 75
     - 0.3
     - 0.5
     - 0.4
     - 1.7
   * - comparator, falling edge delay (ns)
     - 1.5 (budget)
     - 1.16
     - 1.13
     - 1.16
     - 1.62
   * - comparator_loop, smallest phase margin (degrees)
     - at least 45
     - 78.2
     - 74.0
     - 84.5
     - 71.6
   * - widths, EN width at 1.5 V (ns)
     - at least 8
     - 10.52
     - 10.20
     - 10.38
     - 10.57
   * - widths, EN width at 3.0 V (ns)
     - at most 64
     - 56.22
     - 55.58
     - 55.67
     - 56.41
   * - widths, span (ns)
     - at least 40
     - 45.70
     - 45.39
     - 45.28
     - 45.84

Drawn core
----------

These figures are from the extracted layout of hpw_core (the netlist that ``make layout``
writes, with parallel fingers merged), from the same command on the final core, with an
ideal 5 uA into ``iring``.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ff_hot_wcs
     - ss_cold_bcs
   * - dnl, largest DNL with the latches' offsets (LSB)
     - at most 0.5
     - 0.0065
     - 0.0066
     - 0.0082
     - 0.084
   * - core, done to write strobe (ns)
     - at least 3
     - 4.82
     - 3.67
     - 4.24
     - 4.60
   * - core, EN rising to run (ns)
     -
     - 0.99
     - 0.97
     - 0.67
     - 1.73
   * - core, EN falling to freeze (ns)
     -
     - 1.14
     - 1.12
     - 0.80
     - 1.89
   * - core, freeze skew, run to runb (ps)
     -
     - 121
     - 154
     - 87
     - 241
   * - core, latches read wrong in three conversions
     - none
     - 0
     - 0
     - 0
     - 0

Whole circuit
-------------

``chain`` ran once at ff_hot_low, with the extracted core and the other blocks from their
schematics (``tclsh scripts/crossed.tcl chain ff_hot_low``). The trim search picked code 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low
   * - function, code error (LSB)
     - at most 2
     - 0.46
   * - mean stage delay (ps)
     -
     - 243.1
   * - EN width at 1.5 V (ns)
     - at least 8
     - 9.95
   * - EN width at 3.0 V (ns)
     - at most 64
     - 53.97
   * - width span (ns)
     - at least 40
     - 44.01
   * - wrong conversions among six
     - 0
     - 0

No block stops working at a crossing and no row is missed. The comparator's falling
delay at ss_cold_bcs, 1.62 ns, is above the plan's budget of 1.5 ns (as it is at ss_cold,
1.56 ns); the budget is not a row, and the delay difference that the readback sees
changes by 0.25 ns over temperature there, within its 0.3 ns row.
