# Sense amplifier: decisions that repeat the last one at slow_hot

This failure is not fixed.

## Symptom
A search that halved its window from the middle, instead of checking the window's ends first, moved the
trimmed offset of sense amplifier 1 of sample 1 at slow_hot from -9.88 mV to -14.13 mV, and the model's
eye margin of that die from 51.7 to 47.4 mV (model bench, slow_hot, samples 1 and 2, offset slice at
1.08 V and 105 C). At 1.2 V, 27 C and at 1.08 V, -40 C the same change left the trimmed offsets of
samples 1 to 3 as they were, and at 1.08 V, 105 C it moved two of six by one step of 0.25 mV (offset
bench, typ).

## Cause
At slow_hot a decision leans towards the one before it by several millivolts. With code +5 held, sense
amplifier 1 of that die decided 1 at -10 mV when the input came down from -9 mV and 0 when it came up from
-11 mV, three decisions each, with the same held differential (-0.83 and -0.84 mV). In the search it
decided 1 at -14 mV right after a run of ones from -2 to -10 mV, and later 0 at -10 mV right after a zero
at -14 mV. Part of this is the hold node, which keeps 10 % of its last input through a whole phase of
tracking at slow_hot (1 % at the second sample, 10 mV step), and part is the amplifier's own state from
its last decision.

## Fix
None in the circuit. The offset and model benches keep the order of the bracket search of record, window
ends first and then halving, so that their figures can be compared with earlier runs. A sense amplifier
in the channel sees a data pattern instead, so its threshold at slow_hot moves with the bit before, and the
model's single trimmed offset per amplifier does not show that.
