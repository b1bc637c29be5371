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
The trim slice now starts from the periodic steady state of the nominal die in trim mode at code 0
(`benches/offset_state.ic`, written by `make offset-state` from a 300 ns run, every node of the slice at the
phase of time zero). A die differs from it by a fraction of a millivolt at the tap, so the slice runs whole
periods until the tap's change from one clk rise to the next, continued as one exponential of the 50 ns
time constant, leaves it within 0.1 mV of its own steady state. This took 4 to 36 periods, 13 on average, over the
40 dies at 1.2 V, 27 C: a die's own steady state lies up to about 0.6 mV from the nominal one, and that
part settles with the divider's time constant. The command fails if a die takes more than 250 ns. The reading point of each sense amplifier is found
once from the saved ev and trk waveforms, and each offset search starts from a +-2 mV window around a
guess (the trim code for the untrimmed offset, zero for the trimmed one), which it steps by 4 mV until it
holds the flip, then halves down to 0.25 mV.

With these, the 120 runs of the three conditions took 52 to 129 CPU-s each, 72 s on average at
1.2 V, 27 C, on a machine loaded with up to fourteen simulations on 8 cores (offset bench, typ, 40 samples).
Run alone, sample 12 at 1.2 V, 27 C took 80 CPU-s, 24 periods of it settling the tap.

Between edges ngspice took steps of half a nanosecond and once stepped over a pause (sample 28 at 1.08 V,
105 C), after which the transient ran to its end. The transient is now limited to 50 ps steps, which cost
nothing measurable (80 against 87 CPU-s for sample 12), a pause that is stepped over fails at the next point,
and the command then runs the die again with its reading points 5 ps later. In a check at 1.2 V, 27 C, one die
(sample 30) run for 300 ns from its operating point settled its tap at 153.53 mV, and the same die started
from that state stayed at 153.53 mV. Another die (sample 26) started from the state of sample 30 moved to
153.30 mV within three periods and then drifted by 0.002 mV a period, about 0.04 mV from its own steady state.

This is still above 40 s a sample. What remains is the simulation itself: about 25 periods of 2.5 ns a
condition. Loosening reltol to 1e-3 halved the time but moved the settled tap by 1.7 mV, so it was not taken.

In the sign-off run of `.ci/run` on 2026-12-24, eight dies at a time on 8 cores, the 120 runs took 57 to
156 CPU-s each, 90 s on average at 1.2 V, 27 C.
