# Sampler: incomplete tracking at slow_hot

This failure is not fixed yet.

## Symptom
In the receiver slice testbench at slow_hot, a line at the midpoint of the references was held with vd of
+9.7 mV, and a -5 mV input was decided as a one (errors_5mv = 2). After a one, a midpoint bit was held
28.8 mV high.

## Cause
The samplers track for 0.79 ns at slow_hot. With the switches of 1.35/0.6 um on 128 fF (hd) and 64 fF
(h1, h0), the time constant is about 0.4 ns, so about 16% of the previous bit is left. The switch that
samples r1 at 0.3 V has less overdrive than the one that samples r0, so h1 settles more slowly and the
midpoint is held low.

## Possible fixes
Wider switches shorten the time constant but load clkgen, which is already above its power budget.
A longer tracking time needs a shorter reset or evaluation, and the evaluation window at slow_cold has
no margin left.
