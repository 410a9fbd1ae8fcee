haapulsewidth
=============

SPAD pulse-width converter for excess-bias readback, IHP SG13G2
----------------------------------------------------------------

haapulsewidth is a hard macro for a SPAD imaging chip. It converts the avalanche
pulse width of a shielded reference SPAD into a 10-bit code with a nominal LSB of
250 ps and a full scale of 256 ns. Because the pulse width grows linearly with the
SPAD's excess bias, the chip can read its own excess bias over temperature and array
load from the code.

At an avalanche the anode rises to the excess bias Vex. A constant-current quench sink
then discharges the anode linearly, and a comparator holds EN high while the anode is
above VREF. While EN is high, a gated four-stage differential ring runs and a 7-bit
counter counts its periods. When EN falls the ring freezes, and eight StrongARM latches
resolve its phase. One bias current feeds both the sink and the ring, so the code does
not depend on that current.

::

              VDDH (3.3 V)                 VDD (1.2 V)
                 |                             |
    SPAD --ANODE-+--> comparator --EN--> core ----------------> control --> code[9:0], ready
                 |      (VREF)          ring, gating,   ck0, ck2,   counter, flag, decode,
                 +-- quench sink        8 latches,      q[7:0],     result, wake
                       ^                busy/done       busy, wr
                       +------ bias ------+                  |
                    (one current, trim[2:0])        arm <----+

.. image:: hpw_core.png
   :width: 600

The drawn core (ring, gating, latches, flags, clock buffers and write delay) measures
14,985 um2. The bias, quench sink and comparator are hand-written transistor netlists,
and the control is synthesisable SystemVerilog placed and routed by the kit's stock
OpenROAD flow.

Ports
-----

==============  =========  ===========  ===================================================
Port            Direction  Level        Function
==============  =========  ===========  ===================================================
VDD, VSS        supply     1.2 V        core, ring, latches, logic
VDDH            supply     3.3 V        bias, quench bias, comparator
ANODE           analog     0 to 3.0 V   SPAD anode
VREF            input      1.1 V        comparator threshold, from the chip
clk             input      VDD          50 MHz system clock for the wake sequence and ready
rst_n           input      VDD          asynchronous reset, active low
enable          input      VDD          1 wakes the macro, 0 powers it down
trim[2:0]       input      VDD          bias trim, set once at 27 C (see Trim)
ack             input      VDD          clears ready and re-arms the converter
awake           output     VDD          the wake sequence is done
ready           output     VDD          a new code is held, synchronous to clk
code[9:0]       output     VDD          period count and fine phase, 1023 at overrange
==============  =========  ===========  ===================================================

Operation
---------

Power-up
~~~~~~~~

Raise ``enable``, and release ``rst_n``, only once VDD and VDDH are within their
ranges. The wake timer counts clk cycles and does not watch the supplies, so an
``enable`` held high through a slow supply ramp can arm the converter before the
comparator's bias is up, and a code can then be written with no avalanche.

Trim
~~~~

Set ``trim[2:0]`` once for each part, at 27 C, to the code whose bias current is nearest
5 uA. Code 0 gives the lowest current, and each step raises it by 5 to 8%. In the trim
search of every whole-circuit bench (bias schematic, CI's run of commit 0c25e68) that
code is 4 at tt, 6 at ss_cold and 1 at ff_hot, and the whole-circuit figures in this
datasheet were taken with it. The EN widths scale inversely with the bias current, so
the width rows hold only with that code. For example, two codes lower at ss_cold would
stretch the 3.0 V width to about 67 ns, past its 64 ns limit (scaled from the figures
here, not simulated).

Wake-up
~~~~~~~

Raise ``enable`` with ``rst_n`` high. The bias starts, and a wake timer of 24 clk
cycles runs with the converter disarmed, so the bias and the quench sink settle before
the first avalanche is taken. When the timer ends and EN is low, the converter is armed
and ``awake`` rises. An avalanche during the timer gives no code. The first code after
a release is valid at every corner. A 3.0 V avalanche 1 ns after arming reads 226, 153
and 317 at tt, ss_cold and ff_hot (``wake``), and the same avalanche 1.1 us after
enable, as the chain's third conversion, reads 226, 154 and 317 (``chain``, both on
the extracted core in CI's run of commit 7205271).

Conversion
~~~~~~~~~~

A rising EN that finds the converter armed starts the ring from its held state. A pulse
that rose before arming is ignored whole. When EN falls the ring freezes, the latches
sample its phase, and the code is written a few nanoseconds later. An afterpulse that
raises EN while it is still high lengthens the pulse, and the code follows the longer
EN. One that comes after EN fell is locked out. The code is

.. math::

   \mathrm{code} = \left\lfloor \frac{W + t_\mathrm{freeze} - t_\mathrm{start}}{t_\mathrm{d}} \right\rfloor

where W is the EN width, t_d the ring's stage delay (the LSB), and t_start and t_freeze
the delays from EN's edges to the ring's release and freeze. Codes above 1019 read 1023.

Reading a result
~~~~~~~~~~~~~~~~

``ready`` rises two clk edges after the write and holds the code until you pulse
``ack``. ``ack`` clears ``ready`` at once, and the converter is armed again once ``ready``
has been low for one clk cycle and ``ack`` is released. Avalanches while a result waits
are ignored.

Power-down
~~~~~~~~~~

Drop ``enable``. Writes are blocked, ``ready`` is cleared, EN is held low, and a weak
device holds the anode low, so an avalanche in power-down is still quenched passively.
The logic's supply is switched off and its outputs are clamped low, and when you raise
``enable`` again the logic is held in reset until its supply is up. Dropping ``enable``
in the middle of a pulse gives no code. ``enable`` has no shortest low time: the bias
restarts after a power-down of any length.

Excess-bias readback
~~~~~~~~~~~~~~~~~~~~

The code is linear in Vex, because the EN width is C(Vex - VREF)/I and the ring's stage
delay is set by the same current. The gain in codes per volt follows the ring's process corner,
so fit a straight line Vex = a + b code once per part at 27 C, for example at two excess
biases at test, and read Vex through it at any temperature.

Timing
------

The figures are from the drawn core's extraction in CI's run of commit 0c25e68 (the
``core`` and ``wake`` benches), at tt, ss_cold and ff_hot.

================================  =======  =======  =======  ====  ==========================
Interval                          tt       ss_cold  ff_hot   Unit  Note
================================  =======  =======  =======  ====  ==========================
enable rising to the first code   635      635      635      ns    24 clk cycles, then 3.0 V
EN rising to the ring's release   0.99     1.72     0.67     ns
EN falling to the ring's freeze   1.16     1.91     0.80     ns
done to the write strobe          5.17     6.08     4.36     ns    tracks the ring's current
write to ready                    20-40    20-40    20-40    ns    two clk rising edges
ack falling to the next arm       20-40    20-40    20-40    ns    two clk rising edges
================================  =======  =======  =======  ====  ==========================

The code of a pulse is ready at most about 50 ns after EN falls and the converter is
armed again at most 40 ns after you release ``ack``, so a conversion takes its pulse
width plus about 100 ns of handshake at 50 MHz.

Characteristics
---------------

Every row of the specification is listed with its limit and the values over the three
corners: tt (1.2 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, -20 C, resistors and
capacitors wcs) and ff_hot (ff, 1.32 V, 3.6 V, 85 C, bcs). Min and Max are taken over
the corners and, where the row has one, the fixed-seed mismatch run of 20 samples at
tt, and Typ is tt. All values come from CI's run of commit 0c25e68 (``signoff run
signoff/haapulsewidth.toml``). In the Source column, *extracted* is the whole circuit
with the drawn core's extraction and the bias, quench sink and comparator from their
transistor netlists, *schematic* is a block's transistor netlist alone, and *model* is
the real-number model with parameters from extracted-core runs. Rows marked **not met**
stand open.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 14 8 17

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source (bench)
   * - code error against EN width over stage delay, 1.5, 2.25 and 3.0 V
     - 0.74
     - 0.74
     - 0.91
     - at most 2
     - LSB
     - extracted (chain)
   * - LSB, the ring's stage delay
     - 176.2
     - 248.7
     - 375.5
     - 240 to 260 at tt
     - ps
     - extracted (chain)
   * - EN width at 1.5 V excess bias
     - 8.66
     - 10.50
     - 12.34
     - at least 8
     - ns
     - extracted (chain), mismatch from schematic (widths)
   * - EN width at 3.0 V excess bias
     - 52.50
     - 56.42
     - 58.24
     - at most 64
     - ns
     - extracted (chain), mismatch from schematic (widths)
   * - EN width span, 3.0 V less 1.5 V
     - 43.84
     - 45.91
     - 47.74
     - at least 40
     - ns
     - extracted (chain), mismatch from schematic (widths)
   * - DNL of the phase intervals with the latches' offsets
     - 0.007
     - 0.007
     - 0.082
     - within 0.5 (0.3 stretch)
     - LSB
     - extracted core (dnl)
   * - INL, 4 to 64 ns pulses of one height (1.2 V) through the comparator,
       endpoint fit
     - 0.24
     - 0.25
     - 0.31
     - within 1.0
     - LSB
     - extracted (inl)
   * - code-density INL over the full scale, 20 mismatch samples
     - 0.063
     -
     - 0.109
     - within 1.5
     - LSB
     - model (density)
   * - model against transistors, code at 1.53 to 2.98 V and at 244 ns of EN
     -
     - 1
     -
     - within 1 at tt
     - LSB
     - model and extracted (agreement)
   * - excess-bias readback error at -20 and 85 C, line fitted at 27 C
     - 16.7
     - 28.4
     - 33.9
     - at most 60
     - mV
     - extracted (readback)
   * - wake-up, enable to the first code
     - 635
     - 635
     - 635
     - at most 1000
     - ns
     - extracted (wake)
   * - power-down current, both supplies
     - 0.286
     - 0.302
     - 0.753
     - at most 1 at ff_hot
     - uA
     - extracted, routed logic (powerdown)
   * - analog power while converting
     - 0.52
     - 0.80
     - 1.24
     - at most 0.9 at tt (every corner is a stretch row, missed at ff_hot)
     - mW
     - extracted (power)
   * - bias start-up, worst supply ramp or enable release
     - 334
     - 334
     - 363
     - at most 1000
     - ns
     - schematic (startup)
   * - bias current after start-up
     - 4.86
     - 4.98
     - 4.98
     - at least 0.5
     - uA
     - schematic (startup)
   * - comparator timing jitter, estimate from .noise
     - 0.055
     - 0.127
     - 0.240
     - below 0.5 (stretch)
     - LSB rms
     - extracted core, schematic comparator (jitter)
   * - logic bench failures around the model
     -
     - 0
     -
     - 0
     -
     - model (logic)
   * - unknown outputs after reset
     -
     - 0
     -
     - 0
     -
     - RTL in Icarus (reset)
   * - setup slack, slow and fast, 5% derate
     -
     - 0.134
     -
     - at least 0
     - ns
     - routed netlist (flow)
   * - hold slack, slow and fast, 5% derate
     -
     - 0.116
     -
     - at least 0
     - ns
     - routed netlist (flow)
   * - router violations
     -
     - 0
     -
     - 0
     -
     - routed netlist (flow)
   * - hv gate to source, drain or bulk
     -
     -
     - 3.512
     - at most 3.3 at ff_hot, **not met**
     - V
     - extracted (wake)
   * - hv drain to source
     -
     -
     - 3.762
     - at most VDDH (3.6) at ff_hot, **not met**
     - V
     - extracted (wake)
   * - lv gate to source, drain or bulk
     -
     -
     - 1.628
     - at most 1.65 at ff_hot
     - V
     - extracted (wake)
   * - lv drain to source
     -
     -
     - 1.462
     - at most VDD (1.32) at ff_hot, **not met**
     - V
     - extracted (wake)

The power-down current carries the logic's leakage over its 336 routed cells, the larger
of two figures: 0.238 uA from the kit's fast and slow Liberty views, which assume the
logic on VDD, and an operating point of the routed netlist from the kit's SPICE cells
behind the logic's supply switch, which is off in power-down (0.012 uA at ff_hot).
The device-rating rows count only excursions that last longer than 100 ps, through
power-down, release, wake, conversions and enable dropped mid-pulse, and are judged at
ff_hot, where VDDH, VDD and the excess bias are highest.

The design's own rows, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 46 9 9 9 12 15

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - wrong conversions among six: afterpulses, an avalanche at re-arming, a 100 us
       wait, a 276 ns pulse
     - 0
     - 0
     - 0
     - 0
     - extracted (chain)
   * - INL codes that are not the floor of the frozen ring phase
     - 0
     - 0
     - 0
     - 0
     - extracted (inl)
   * - results during the wake timer or after enable drops mid-pulse
     - 0
     - 0
     - 0
     - 0
     - extracted (wake)
   * - 3.0 V code after a release with the anode at Vex, change
     - 0
     - 1
     - 1
     - at most 2 LSB
     - extracted (wake)
   * - stage delay at a fixed 5 uA, slope from -20 to 85 C
     - 149
     - 186
     - 79
     - at most 200 ppm/K
     - extracted core (ring_tc)
   * - done to write strobe
     - 5.17
     - 6.08
     - 4.36
     - at least 3 ns
     - extracted core (core)
   * - comparator edge-delay difference, change from -20 to 85 C
     - 0.069
     - 0.230
     - 0.049
     - at most 0.3 ns
     - schematic (comparator)
   * - comparator edge-delay difference, 4 ns against 64 ns pulses of one height
       (1.2 V)
     - 0.9
     - 2.9
     - 0.3
     - at most 75 ps
     - schematic (comparator)
   * - anode ramp fit residue
     - 1.92
     - 2.25
     - 1.94
     - at most 15 mV
     - schematic (quench)
   * - comparator loop, smallest phase margin
     - 74.8
     - 72.9
     - 76.6
     - at least 45 degrees
     - schematic (comparator_loop)
   * - bias loop gain margin
     - 8.28
     - 7.88
     - 8.62
     - at least 6 dB
     - schematic (bias_loop)
   * - bias loop overshoot after a 2% current step
     - 0.08
     - 0.03
     - 0.31
     - at most 5%
     - schematic (bias_loop)

The INL row and the comparator's edge-delay difference between 4 ns and 64 ns pulses
take pulses of one height, a flat top at 1.2 V that falls at the quench slope, so the
comparator sees the same overdrive at every width. A pulse from the SPAD rises to Vex,
which grows with the width, and the comparator's rise delay shortens as the overdrive
grows: 1.146 ns at 0.4 V and 0.617 ns at 1.9 V at tt (the comparator's schematic in the
macro, as ``agreement`` measures it for the model in CI's run of commit 7205271). EN
therefore loses about half a nanosecond more against the anode's time above VREF at
1.5 V than at 3.0 V, and the INL against the anode's pulse width is larger than these
rows give. In the same run, the whole circuit's EN width (extracted, tt) departs by up
to 0.23 ns (0.9 LSB) at 2.29 V from the straight line through its widths at 1.53 and
2.98 V.

The drawn core, signed off on its own by ``signoff run signoff/hpw_core.toml`` in CI's
run of commit 0c25e68, passes DRC and LVS, measures 14,985 um2, and holds the spread of
its eight phase nodes' wiring capacitance to 0.77% and their largest coupling to 1.38%
of a node (limits 2% each), with a DNL of 0.0071, 0.0820 and 0.0085 LSB at tt, ss_cold
and ff_hot.

Plots
-----

The plots are drawn by ``make plots`` (``scripts/plots.tcl``) from the run folders of
CI's run of commit 0c25e68, and the layout by ``make layout-png`` (``layout/plot.py``)
from the built GDS. They are generated files, so redraw them rather than editing them.

.. figure:: code_vs_width.png

   Code against EN width at tt: the whole circuit with the extracted core at five excess
   biases from 1.53 to 2.98 V and at one pulse of 244 ns of EN, and the model over the
   full scale with the parameters of the same bench's block runs (agreement).

.. figure:: dnl_inl.png

   Code-density DNL and INL of the model at tt over the full scale, with the stage
   delays of each of the 20 mismatch samples of the extracted core (density). The DNL's
   steps of about 0.06 LSB are the ramp's 17.4 hits per code, summed over the model's four
   runs.

.. figure:: readback.png

   Readback error against excess bias at -20, 27 and 85 C through the line fitted at
   27 C, for each corner's process and supplies (readback, extracted).

.. figure:: wake.png

   The wake sequence at tt (wake, extracted): a release, an avalanche in the timer, a
   conversion, enable dropped in the middle of a pulse, and a second release with the
   anode still at Vex.

Open rows and checks not run
----------------------------

These rows are not met and stand in the project's pending list:

- Device ratings at ff_hot: the comparator's fold PMOS hold 3.512 V across their gates
  and 3.762 V from drain to source in power-down; the latches' outputs reach 1.462 V from
  drain to source, and floating stack nodes in the busy flop and the done latch up to
  1.42 V.

The stretch row for the converting power at every corner is missed at ff_hot (1.24 mW
against 0.9).

These checks were not run, or rest on estimates:

- The comparator's timing jitter is an estimate from ``.noise``: ngspice has no periodic
  noise analysis and its devices are silent in a transient.
- Mismatch runs are at tt only, and the model's code-density run and its agreement with
  the transistors are at tt only. The density run takes each sample's stage delays and
  its period against the time since EN rose from a full-scale run of the ring in the
  macro, and keeps the quench sink's and comparator's typical parameters, because its
  ramp is set in EN width.
- The model's latch delay (0.6 ns) and Schmitt decision point (0.3 of a stage) are
  estimates, not measured. The logic's timing constraints take 0.8 ns for the latches and
  1.0 ns for a marginal Schmitt edge, also estimates.
- The routed logic is not simulated at gate level in CI. Its supply switch's drop while
  the counter runs at the ring's rate is an estimate (about 5 mV), not simulated.
- The bias, quench sink and comparator are not drawn. They are simulated from their
  transistor netlists with estimated wire loads. Crossed corners of the specification's
  ranges were run outside CI for the blocks' shortest benches only (crossed corners, in
  the project's documents).
