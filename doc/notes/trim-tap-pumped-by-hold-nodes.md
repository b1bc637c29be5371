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
A tail reset in the StrongARM (doc/notes/strongarm-hold-node-return.md) brings hd back to within 0.12 mV of
its sampled voltage at typ in the receiver slice testbench, whose phases come from PWL sources. In the
offset bench, whose phases come from clkgen, the trim still saturated at +15 on both sense amplifiers of
every sample at 1.2 V, 27 C (sign-off run of the committed design), so the fix is not complete. clkgen
leaves about 140 ps at typ between ev falling and trk rising, less than the 150 ps that the tail reset
needs, and the 200 fF tap capacitor leaves the tap a few mV high even without the kickback. Both are the
next things to change. The rows offset_trimmed and offset_trimmed_low_supply stay in signoff/pending.
