# Sampler: systematic offset from unequal pedestals

## Symptom
Without mismatch, both sense amplifiers of the offset slice switched at an input of -6.8 mV at typ
(offset bench procedure, nominal models). Over 24 mismatch samples the signed offsets had a mean of
-5.8 mV and a sigma of 7.1 mV, which took the worse of two samples to 25 mV.

## Cause
Right after the samplers opened, hd had dropped by 49 mV and h1 and h0 by 64 mV, so vd started 15 mV
high. The line switches were driven by a three-high NOR stack with a slower edge than trk, and hd carried
the open tap switches and the share dummy, which the reference nodes had no counterpart for.

## Fix
Every hold unit now sees one switch that samples and one that stays open, of one size: the reference
nodes have an open copy of the tap switch beside their own switch. trk, trk_line and trk_tap each come
from a NAND of the clock phase, the end of reset and an enable, followed by one inverter, all of one
size and load, so the switches open together with one slope. The nominal offset is now -0.23 mV for
both sense amplifiers (offset bench procedure, typ). At slow_hot the receiver slice testbench still
samples a line at the midpoint about 9.7 mV high, because h1 settles more slowly than h0 in the 0.79 ns of
tracking. This case is not fixed (see sampler-tracking-slow-hot.md).
