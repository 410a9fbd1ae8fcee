# Bias line drift after release

## Cause

While the ring runs, the drains of the starving sources and sinks swing every cycle and couple into the shared gate lines. The iring diode and the PMOS diode rectify that ripple, so both lines settle to a new level with a time constant set by the line capacitance over the diode's transconductance. The ring period therefore drifts during a conversion, which bends the code against width.

## Numbers

A scratch deck that was not kept, at tt, ph0 period from release:

| Filter | Period at 4.5 ns | Period at 55 ns | vbn drift |
|---|---|---|---|
| none (gate load only) | 2024 ps | 2102 ps (+3.9 %) | 435 to 424 mV |
| 26 by 26 um MIM on each line | 2513 ps | 2535 ps (+0.9 %) | 429 to 425 mV |

The second row was taken with 12 units of starving current, before the final sizing.

## Fix

Each bias line has a 26 by 26 um MIM filter (about 1 pF), vbn to VSS and vbp to VDD.

## Open

The remaining drift, about 2% over 200 ns on the drawn core, was mended later by holding the lines on their filters through each conversion (note 71).

## Runs
Every figure here is from the schematic (transistors with estimated wire loads) in ngspice, from a deck of the core alone at tt during design. Runs made during design were not kept.
