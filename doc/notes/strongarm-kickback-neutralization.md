# Kickback onto floating hold nodes

## Symptom
During evaluation the held differential of a one fell by up to 10% of the swing, and the offset sigma was 7.8 mV with the latch devices contributing more than their own threshold mismatch would suggest.

## Cause
The hold nodes float while the sense amplifier evaluates. The output node of the faster side rises first and lifts its own gates through the gate-drain overlap, which acts as negative feedback on vd and lowers the gain ahead of the latch.

## Fix
A shorted copy of each input device connects its gate to the opposite output node (XMKD1, XMKD2, XMKR1, XMKR0), so both output nodes couple equally into every hold node. The offset sigma fell from 7.8 mV to about 6 mV (6.0 mV over 40 samples in the final design), and the drift stays within 4.3% at typ, slow_cold and fast_hot.

## Later change
The copies were removed when the sense amplifier was made lighter (strongarm-energy.md). Each copy's
channel forms on the opposite output node late in the evaluation, so the copies on hd and on h1 and h0
add their channel charge to the compression of vd instead of cancelling it. Without them the drift of a
full one stays within 5% of the swing with hold units of 15 times the input channel capacitance.
