# lane_ctrl bench: bit count of an expression in Icarus

## Symptom
The first run of `lane_ctrl_tb` (latency 1, 8-bit count) failed every cycle after the first frame with
error_count 255 in the reference model against 0 in lane_ctrl, on a clean loopback whose frame matched
`linkchan/pattern.py` bit for bit.

## Cause
Icarus 13 gives a wrong result for `$countones` of an expression. `$countones(b ^ a)` with two 2-bit
operands that differ in one bit returned 7 in a small test, while `$countones` of a variable holding the
same value returned 1. The model added these counts to its error total, which went past 255.

## Fix
The model and the testbench add the two bits of the pair themselves and use `$countones` nowhere. All
four runs of `benches/logic.py` then gave 0 failures.
