# Model calibration against the whole circuit

## Cause

The model's quench and comparator parameters come from a deck of the macro without the logic: a long avalanche at 3.0 V and a short one at a lower excess bias. In the first cut the short avalanche came 10 ns after the long one's anode had reached ground, while the sink's output mirror was still leaving the triode region, so its EN came out about 0.5 ns longer than the same avalanche gives in a conversion that follows another by a slot. With the short avalanche at 1.25 V, below the working range, the rise delay's fit in the overdrive also missed at 1.37 V. `agreement` read 2 and then 3 LSB between the model and the transistors at the lowest excess bias.

The stage delays were also read from crossing times printed with six digits at 650 ns, which resolves only 1 ps, or 0.4% of a stage.

## Fix

The short avalanche is at 1.5 V, the bottom of the working range, and finds the anode at ground for 80 ns. The anode's step as the SPAD stops is taken as a line in Vex through the two avalanches, and the rise delay as a + b/(Vex - VREF) through them. The crossings are printed as times after EN rises, which resolves 10 fs.

## Runs

`signoff sim signoff/haapulsewidth.toml agreement --corner tt` on the extracted core: 2 LSB with the old deck and excess biases 1.37 to 3.07 V, 3 LSB with the short avalanche at 1.5 V but 10 ns after the anode reached ground, 1 LSB after the fix (codes 45, 93, 140, 186, 224 against the model's 46, 93, 140, 186, 225 at 1.53, 1.91, 2.29, 2.66 and 2.98 V).
