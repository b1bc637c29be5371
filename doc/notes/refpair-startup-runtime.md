# Start-up bench too slow

The start-up deck still misses its 60 s.

## Symptom
The startup bench takes 730 to 750 s per corner on one thread, against a target of 60 s. With 24 drivers in the pair it took 380 to 450 s. The loop bench, which holds four pairs, takes 195 to 215 s, and 1030 s at slow_cold, where the operating point fails gmin and source stepping and falls back to a transient operating point. The channel bench takes about 24 minutes at slow_cold.

## Cause
The reference pair now holds 56 drivers of 25 transistors each, and the bench simulates 212 ns with the clocked bus load. Run without the bus load, the pair alone takes as long, and the bus alone takes about 56 s, so the time goes into the drivers. Gear integration at reltol 1e-4 holds the step near 14 ps even where the waveforms are smooth. A larger print step (50 ps instead of 10 ps) saved 8 %, and the KLU solver 13 %.

## Fix
The drivers of the pair are now simulated as one instance whose devices each carry m=48 (and m=8 on the
zero line), which gives the same figures as the separate instances (note "Reference pair: simulation time
with 48 drivers"). The startup bench then took 83 to 100 s a corner, one thread each with four at once
(`signoff sim signoff/link.toml startup`, 2026-12-24), the loop bench about 45 s and the channel bench 7 to
9 minutes. Run alone at typ, the startup bench took 98 s with the default solver and 112 s with KLU, so KLU
was not taken. What remains is mostly the clocked bus load, which alone took about 56 s before, and the
212 ns that the row needs to see the pair settle within 100 ns of the end of the ramp.

The deck now adds an 80 ns steady run at full supply, which the row's judgement needs (note "Reference
start-up: a settling check that could not fail"), and takes both runs at reltol 1e-3 instead of 1e-4. It
took 60 to 93 CPU-s a corner (typ 93, slow_cold 83, slow_hot 60, fast_hot 75), against 81 to 101 s for the
old deck in the same session (`signoff sim signoff/link.toml startup`, two runs at a time on a machine
shared with other simulations, 2026-12-25). At reltol 1e-4, with a 100 ns steady run, the two runs took 158 s at slow_cold.
