# Offset bench: run time per sample

This failure is not fixed yet.

## Symptom
The offset command took 84 to 102 CPU-s a sample, about 23 transients, against 40 s. The present bench
takes about 280 CPU-s a sample at 1.2 V, 27 C (offset bench, typ, 40 samples on three threads).

## Cause
Each decision of the first bench was a transient from the operating point. The present bench runs one
paused transient for each condition and reads both sense amplifiers once a clock period, so 26 periods
(65 ns) cover the trim and both offset searches. The slice itself runs at about 0.8 CPU-s per simulated
nanosecond (about 360 devices, 9 ms a time step). The tap must settle for five time constants before the
first trim decision, and its time constant with both data samplers connected is about 50 ns at typ, so
250 ns of the 320 ns simulated go to the tap.

## What was tried
Reading the decisions by stepping the transient in 20 ps pauses until ev fell cost about 6 s a nanosecond,
since every pause restarts the time step; the bench now finds the reading point once per condition and
pauses twice a period. A tap without its capacitor settles in about 16 ns but moved by 100 mV at each
switch event and settled 12 mV away from the midpoint (trim_div testbench, typ). A smaller tap needs a
charge balance that the switch edges do not give to better than a few percent.
