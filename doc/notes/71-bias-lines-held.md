# Ring bias lines held through a conversion

## Cause

The ring's sinks and sources took their gates from `iring` and `vbp`, which only their diodes and the two 26 um MIM filters held. A running source or sink holds less channel charge on average than a held one at zero current, so every release put a step of charge on both lines within the first period. With each line driven by an ideal source in its place, the step was 40 fC into the sinks' line and -62 fC into the sources' line at tt (28 and -18 fC at ss_cold, 63 and -118 fC at ff_hot); about 19 fC of the first came through the wiring of `busy` and `run`, which rise at release beside `iring`. The 0.48/1 um diode at 5 uA then pulled `iring` back with a time constant of about 60 ns, and `vbp`, which takes its current from `iring`, followed. The ring ran 2% fast at the start of a conversion and slowed through it, which bent the code against the width (note 57): 2.45 LSB of full-scale INL from the model at tt once its stage delays follow the period through the full scale.

The benches did not show it. `density` timed the stages over the first 4.65 ns of the core alone on an ideal 5 uA and kept those delays for the whole ramp, and `agreement` compared codes only up to 56 ns of EN.

## Attempts

1. A MOS device on each line whose channel forms as `run` rises, to take the step back. It put about 50 fC on the sources' line at every corner, where the step ranged from 18 to 118 fC, so it could not track.
2. Holding the stages' switch-side nodes at the rails while the ring is held, where they otherwise float 0.3 to 1 V off. The drift did not change, so the charge comes from the starving devices themselves.
3. A diode of its own for each line, at 40 and 63 uA, both fed from a quiet `iring`. The recovery shortened to about 10 ns, but the step still moved the period by 1.5% at tt and 2.4% at ff_hot, about 1.4 LSB of offset within the first 30 ns at ff_hot.
4. Transmission gates that join each line to its 5 uA diode only while the ring is held. The period held flat through a conversion, and the INL through the comparator met its limit at every corner, but the first conversion after enable at ss_cold got worse: the lines, 3 and 5.5 pF charged at 5 and 21 uA, were still far from their final levels 540 ns after enable, and the gates now froze them there for the whole conversion. The wake bench's first 3.0 V code read 117 against 152, and the model missed the whole circuit by 5 LSB at tt for the same reason.

## Fix

Both: the gates of attempt 4, and a diode of its own for each line at about 21 uA for `vbn` and 42 uA for `vbp`. `vbn`'s diode is fed through a quiet 5 uA PMOS diode from `iring`, so it follows the bias current directly and not through the sources' line. The lines now charge within about 150 ns of the bias current at ss_cold, and the period of a conversion released 540 ns after enable is within 0.1% of one released 400 ns later, at tt, ss_cold and ff_hot. The gates open as `busy` rises, before `run`, so the lines keep the step on their filters and the period stays constant from the second period to the end of the conversion; the step becomes part of the stage delay. The filters stay, since they now set the size of the step. The feeds cost 0.06 mW while converting at tt (0.80 against 0.74 mW). The bias chain has a second row in the left column of the drawn core.

`density` now runs the ring in the macro with its own bias at the trim code for the full scale at every mismatch sample (`benches/model_long.sp`), and the model scales its stage delays by the measured period against the time since EN rose. `agreement` takes the same run for the model's ring and adds a whole-circuit conversion of about 240 ns of EN.

## Runs

The charge steps and attempts 1 to 3 are from decks of the macro without the logic on edited copies of the merged extraction, run by hand with `ngspice -b` at tt, ss_cold and ff_hot (anode held at 2.0 V through 1 kohm for 140 ns, released 540 or 940 ns after enable), and the power from the `power` deck run the same way at tt. The 2.45 LSB is from `signoff sim signoff/haapulsewidth.toml density --corner tt --samples 0` on the drawn core before the gates. Attempt 4 is from CI's run of 2dd342f. The figures with the fix are in the README, from the run that it names.
