# Start-up bench too slow

This failure is not fixed.

## Symptom
The startup bench takes 730 to 750 s per corner on one thread, against a target of 60 s. With 24 drivers in the pair it took 380 to 450 s. The loop bench, which holds four pairs, takes 195 to 215 s, and 1030 s at slow_cold, where the operating point fails gmin and source stepping and falls back to a transient operating point. The channel bench takes about 24 minutes at slow_cold.

## Cause
The reference pair now holds 56 drivers of 25 transistors each, and the bench simulates 212 ns with the clocked bus load. Run without the bus load, the pair alone takes as long, and the bus alone takes about 56 s, so the time goes into the drivers. Gear integration at reltol 1e-4 holds the step near 14 ps even where the waveforms are smooth. A larger print step (50 ps instead of 10 ps) saved 8 %, and the KLU solver 13 %.

## Fix
None yet. The time follows the number of drivers in the pair, which the sag under the bus load (refpair-sag-and-margin.md) pushes up rather than down.
