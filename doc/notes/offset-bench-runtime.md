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
time constant, leaves it within 0.1 mV of its own steady state. This took 5 or 6 periods in the runs so far,
and the command fails if a die takes more than 250 ns. The reading point of each sense amplifier is found
once from the saved ev and trk waveforms, and each offset search starts from a +-2 mV window around a
guess (the trim code for the untrimmed offset, zero for the trimmed one), which it steps by 4 mV until it
holds the flip, then halves down to 0.25 mV.

With these, one sample took 65 to 77 CPU-s on a loaded machine (offset bench, typ, 2 samples at the three
conditions, with twelve other simulations on the 8 cores). In a check at 1.2 V, 27 C, one die
(sample 30) run for 300 ns from its operating point settled its tap at 153.53 mV, and the same die started
from that state stayed at 153.53 mV. Another die (sample 26) started from the state of sample 30 moved to
153.30 mV within three periods and then drifted by 0.002 mV a period, about 0.04 mV from its own steady state.

This is still above 40 s a sample. What remains is the simulation itself: about 25 periods of 2.5 ns a
condition. Loosening reltol to 1e-3 halved the time but moved the settled tap by 1.7 mV, so it was not taken.
