# Offset bench: run time per sample

## Symptom
The first offset command took 84 to 102 CPU-s a sample, about 23 transients, against 40 s. Its successor,
one paused transient a condition that waited 250 ns for the trim tap, took 243 to 320 CPU-s a sample at
1.2 V, 27 C (offset bench, typ, 40 samples).

## Cause
The slice (about 360 devices) runs at about 0.7 CPU-s per simulated nanosecond, and the tap settles with the
divider's time constant, about 50 ns at typ with both samplers connected. Five time constants, 250 ns, were
four fifths of the run. Reading each decision by stepping the transient in 10 ps pauses until ev fell
cost about 6 s a nanosecond, and each offset search took nine decisions over +-40 mV.

## Fix
The reading point of each sense amplifier is found once from the saved ev and trk waveforms, and each
offset search starts from a +-2 mV window around a guess (the trim code for the untrimmed offset, zero for
the trimmed one), which it steps by 4 mV until it holds the flip, then halves down to 0.25 mV. The
transient is limited to 50 ps steps, because between edges ngspice took steps of half a nanosecond and once
stepped over a pause (sample 28 at 1.08 V, 105 C). A pause that is stepped over fails at the next point, and
the command then runs the die again with its reading points 5 ps later.

The trim slice settles from its own operating point at 1.2 V and 27 C, with the fill hold node started
12.6 mV below the midpoint, where it sits in trim mode at typ. After six periods the fast parts have died
out, and the tap's change over the last two, continued as one exponential of 50 ns, gives the rest of its
settling. The tap, both data hold nodes, the fill hold node and the divider's leg nodes (and the internal
nodes of their capacitors) are moved by that amount, and the slice starts again from every node's
voltage at that phase. A start was accepted once the tap's change over its last two periods left it within
0.1 mV of steady state (0.3 mV since the note on the sign-off run time with the drawn core), which took one restart and three periods for each of samples 1 to 3 at typ, nine
periods in all. At the fast process the time constant at the trim condition is about 35 ns, so the first
restart overshoots, and from the second restart on the factor from drift to distance is the one that the
restart before showed (a secant step). That took sample 2 of the model at fast_hot to steady state in four
starts and 15 periods, where five starts with the fixed factor had alternated around it. An earlier version
read a stored state of the nominal die (`benches/offset_state.ic`) and took 4 to 36 periods, 13 on
average, to settle each die from it.

One slow part of a long run is not reached this way. The internal nodes of the NAND stacks in clkgen and
of the latches in the sense amplifiers charge through leakage over tens of periods, and they move the tap's
steady state by about 0.2 mV as they do. Their voltages are kept at each restart, but not moved on. For sample 1, a 500 ns run from the operating point
gave a tap less the sampled midpoint (tap_error_mv) of 0.085 mV, the settled start 0.142 mV and the stored
state -0.052 mV. The trim codes of samples 1 to 3 did not change with the settled start.

Within one run, the trim slice goes straight from its settled start into the trim, whose first decision
is the one at code 0 that the settled slice has already taken. The slice for another condition starts from
its operating point and finds its reading points in its second period.

| Run, offset bench, typ, 3 samples | 1.2 V, 27 C | 1.08 V, -40 C | 1.08 V, 105 C |
|---|---|---|---|
| Stored state, CPU-s a sample | 73 to 87 | 73 to 89 | 70 to 107 |
| Settled start, CPU-s a sample | 50 to 55 | 59 to 68 | 57 to 61 |
| of which settling the tap | 17 to 19 | 21 to 24 | 19 to 22 |
| of which the trim | 9.5 to 9.7 | 10 to 12 | 9.5 to 9.8 |
| of which the offset searches | 23 to 26 | 22 to 26 | 22 to 25 |

Both sets ran three simulations at a time on the shared machine. The slice runs at about 0.8 CPU-s per
simulated nanosecond, 2 s a period, of which 91 % is device evaluation at 200 accepted and 80 rejected time
points a period (ngspice's own count). What remains is 28 to 32 periods a condition: 9 to settle, 6 for the
trim and 13 to 17 for the two offset searches, with their dropped decisions and, at 1.08 V, the start of
the second slice. Loosening reltol to 1e-3 halved
the time but moved the settled tap by 1.7 mV, and trtol 20 with reltol 1e-4 cut a third of the time but
changed a trim code of sample 1, so neither was taken. KLU took as long as Sparse.
