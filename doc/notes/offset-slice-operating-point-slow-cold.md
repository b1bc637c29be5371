# Offset slice: operating point at slow_cold

## Symptom
The model runs the offset slice at every corner, which the offset rows never did. At slow_cold, sample 2
of a two-sample `signoff sim` of the offset bench stopped with "Transient op failed, timestep too small"
at the operating point of the slice at 1.08 V, -40 C. Sample 1 ran.

## Cause
The hold nodes, the trim tap and the latch nodes of the slice float at the operating point. With the
deck's weak shunt of 1e12 Ohm on every node, gmin and source stepping failed on that die, and ngspice's
transient operating point did not converge either.

## Fix
The slice's shunt is 1e10 Ohm, as in the channel, startup and tap decks. It leaks 30 pA from a hold
node at 0.3 V, under 1 uV over a decision. Both samples then ran at slow_cold, and the sign-off run on
2026-12-24 ran all 160 model samples and the 120 offset samples with it.
