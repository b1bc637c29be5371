# Slow regeneration at slow_cold

## Symptom
At slow_cold and 1.08 V the sense amplifier took 0.9 ns to 3 ns to resolve inputs of 5 mV to 10 mV, so decisions were lost when ev fell. With a tail of 1 um the large inputs were also resolved only at the end of the evaluation window.

## Cause
At the metastable point both outputs sit near 0.45 V. With L=0.13 um the NMOS threshold is 0.51 V and the PMOS threshold 0.53 V at slow_cold, so both halves of the latch are in weak inversion and the gain of the latch is small. The regeneration current also flows through the tail.

## Fix
The NMOS cross-coupled pair uses L=0.35 um, whose threshold at slow_cold is 0.37 V, and the tail is 2 um wide. Inputs of 5 mV are now resolved about 0.86 ns after the end of share at slow_cold, which is still close to the end of the window (ev falls 0.86 ns after share ends in the slice testbench). Longer PMOS latch devices were tried and were slower because of their gate capacitance.
