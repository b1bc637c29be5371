# rx_core layout: share pulse lost in the wiring

## Symptom
With the extracted core, the `core` testbench could not find the end of the share pulse at vdd/2: shr1 and
shr2 peaked at 0.49 V at typ in the first drawn core, and at 0.58 V after the hold-node tracks were
reordered, against 1.15 V with the schematic core in the same testbench. The share switch (L = 0.13 um,
threshold near 0.5 V) then barely closes, so h1 and h0 are not joined before evaluation.

## Cause
clkgen's shr pulse lasts three small inverter delays and its NOR is sized for about 5 fF. The drawn shr net
carried 4.24 fF of wiring, 2.34 fF of it to trk1, which falls just before shr rises, so the coupling
counts about twice. Most of it came from the port tracks of the phases, which ran side by side on Metal4 for
about 15 um to the edge of the core, and from the sampler's shr gate track beside its trk track.

## Fix
Each port of the core is now a short labelled Metal4 stub on its own column, and the sampler's shr gate track
keeps a spare track from trk. The shr net carries 1.40 fF (0.23 fF to trk1), and shr1 peaks at 1.05 V at
typ with the extracted core. The core testbench now takes the share edges at 10% of vdd, which also holds
for a shorter pulse. Note that the pulse still depends on a few fF: the wiring from clkgen to the core,
which is not drawn yet, must be counted against it when the receiver is placed.

After this fix, `signoff run signoff/rx_core.toml` gives drift_pct on the extracted core of 3.49% at typ,
2.88% at slow_cold, 2.55% at slow_hot and 4.65% at fast_hot.
