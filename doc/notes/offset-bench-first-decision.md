# Offset bench: first decision on a partly tracked input

## Symptom
At 1.08 V, sample 1 reported an untrimmed offset of sense amplifier 2 of 12.52 mV at both -40 C and
105 C, the lowest cell of the window (12.4 to 16.4 mV) that its trim code of -8 put the search in. With the
fix below, the same die reads 12.28 mV at -40 C and 11.34 mV at 105 C (offset bench, typ, samples 1 to 3
at the three conditions). No other offset of those nine runs changed.

## Cause
Each search applied its first input at the clk rise where the slice was paused. Sampler 2 opens 0.23 ns
after that rise, and its hold node takes only 76 % of a 10 mV step in that time (typ). At 1.08 V the
slice for the run's condition had just started with its inputs at the midpoint, so the first decision of
sense amplifier 2, meant for 12.4 mV, was taken near 9.7 mV. It came out 0, and the search never looked
below 12.4 mV again. At 1.2 V, 27 C the searches follow the trim on the same slice, which had left both
amplifiers paused at their reading points, so only the slice for another condition was exposed.

## Fix
Every input and code is applied where that amplifier was last read, after its evaluation has ended and
before its samplers track again. The other amplifier has sampled its old input by then, so its next
decision is dropped, except in the trim, whose first code is the one that the slice has settled at.
