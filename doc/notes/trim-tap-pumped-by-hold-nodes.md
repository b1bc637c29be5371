# Trim: tap pumped by the data hold nodes

## Symptom
The production trim saturated at code +15 on both sense amplifiers of every sample at 1.2 V, 27 C, and left
18 to 25 mV of offset, although the untrimmed offsets were under 5 mV (offset bench, typical corner,
samples 1 and 2).

## Cause
In trim mode each data sampler reconnects its hd capacitors (2 x 39 fF) to the trim divider's tap after
every evaluation. During evaluation the StrongARM's input devices kick hd up by up to 80 mV, and reset does
not bring hd back to its sampled voltage, so every reconnection dumps charge into the tap. The tap sits behind
about 78 kOhm and 200 fF, which cannot remove that charge within a cycle: in the offset slice the tap rose
from 147 mV to 243 mV within one cycle, far above the midpoint hm that the reference devices see.

## Fix
Not fixed yet. The tap needs either a source that can absorb the reconnection charge without loading r1
beyond the loop's budget, or a sense amplifier whose hold nodes return to their sampled voltages after
reset. The row offset_trimmed stays in signoff/pending until then.
