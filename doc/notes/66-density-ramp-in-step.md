# Code-density ramp in step with the ring

## Cause

The density bench first stepped the EN width by exactly a seventeenth of the mean stage delay, so one ring period took a whole number of steps (136) and every period of the ramp sampled the ring at the same phases. Each code then got exactly 17 hits however much its stage delay differed from the mean, and the run at tt, whose stage delays spread from 240.7 to 245.6 ps, reported a DNL and an INL of 0.

## Fix

The step is the mean stage delay over 17.37, so the ramp drifts against the period and each code's count follows its width. The same run then gives a DNL of 0.036 and an INL of 0.047 LSB, with at least 17 hits in every code.

## Runs

`signoff sim signoff/haapulsewidth.toml density --corner tt --samples 0` on the extracted core (nominal sample), before and after.
