# Reference start-up: a settling check that could not fail

## Symptom
The row ref_startup (settle_ns at most 100 ns at every corner) was met with the one reference cut from
48 drivers to 16, the count with which r1 collapsed under the bus load (note "Reference sag under the bus
load"). At slow_cold the old startup deck reported 93.1 ns, while the r1 that it read was 18 mV at
100.6 ns, 156 mV at 160.6 ns, 203 mV at 200.6 ns and still rising 0.7 mV/ns over the last 10 ns of the
run (startup bench, schematic, on a copy of the project with the one reference at mult=16).

## Cause
The deck took the final level as the mean of r1 at its own last eight sampling edges, and reported the
last edge after the ramp at which r1 was more than 5 % from it. r1 could therefore be called unsettled
only if it moved by 5 % within the last 10 ns of the run, and a line that was still climbing passed.

The levels were also read 20 ps before the bus switches' gates fell through 90 % of the supply. The
falling gates of the 63 scaled switches kick r1 down by about 55 mV within 65 ps, starting some 40 ps
before that point, so each reading sat on a slope of about 0.5 mV/ps and moved with the time steps. At
typ the old deck read the same bank at 309.52 or 310.18 mV from one period to the next, where r1 at a
fixed phase repeats to within 0.001 mV.

## Fix
The deck now runs twice:

1. The start-up run ramps the supply over 100 ns as before and runs to 212 ns.
2. The steady run is the same deck at full supply for 80 ns, from its operating point (clock low, bank 2
   tracking, the pair idle), so the bus starts at time zero. The mean of r1 over its last eight clock
   edges is the target, and static_mv is r1 at its operating point.

r1 is read at every edge of the clock source, 0.6 ns + n x 1.25 ns, before any bank starts to open.
settle_ns is the last such edge after the ramp at which r1 is more than 5 % from the target, so every
edge from there to the end of the run lies within 5 % of a level that the run does not set itself.

Each run ends in three windows of eight edges (10 ns). Its drift is the larger change between
successive window means, per nanosecond, so a run that turns round in its last 20 ns still shows it.
When the drift of either run exceeds drift_limit_mv_ns, settle_ns is given as 111.85 ns, the first edge
after the run, and the row fails. The limit is a tenth of the 5 % window per 100 ns, the time that the row
allows (0.011 to 0.015 mV/ns by corner). This is about as tight as the bench can honestly hold: at
slow_cold the settled pair still wanders by about 0.02 mV between windows, which reads as up to 0.004
mV/ns of drift in the start-up run and in a steady run continued to 400 ns (the same deck at reltol
1e-4), so a limit much below 0.01 mV/ns would fail a pair that has settled. The steady run at slow_cold
comes under the limit between 70 and 80 ns, after the undershoot of its first step, hence its 80 ns.

The deck sets reltol to 1e-3 in place of the project's 1e-4. At slow_cold this moves r1 by 1.2 mV (0.5 %)
in both runs alike, leaves settle_ns unchanged, moves the drifts by at most 0.001 mV/ns, and takes a
little over half the CPU time (85 s against 158 s for a 100 ns steady run, on the machine shared with
other simulations).

Levels read at the clock edges are not the sampled ones. r1 is still recovering there from the previous
reconnection, a few mV below its peak just before the opening, and r0 is still returning from the
previous share. loaded_zero_mv now reads 5 to 52 mV and r0_error_mv 5 to 59 mV, where the old deck gave
-1 to 12 mV and 2 to 17 mV with the kick in them. The sampled references are the channel bench's
figures. The old r1_ripple_mv, which was mostly that kick, is no longer printed.

## Results
Startup bench, schematic, `signoff sim signoff/link.toml startup` at each corner, two runs at a time on a
shared machine:

| Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| settle_ns, old deck | 0 | 41.9 | 3.1 | 0 |
| settle_ns | 0 | 46.85 | 3.1 | 0 |
| target_mv (steady run) | 308.13 | 256.90 | 227.08 | 299.52 |
| loaded_mv (start-up run, last 10 ns) | 308.13 | 256.91 | 227.09 | 299.52 |
| static_mv | 330.53 | 347.95 | 279.39 | 316.41 |
| drift_mv_ns (start-up run) | 0.00001 | 0.0038 | 0.00002 | 0.00001 |
| steady_drift_mv_ns | 0 | 0.0022 | 0.00006 | 0.000003 |
| drift_limit_mv_ns | 0.0154 | 0.0128 | 0.0114 | 0.0150 |
| CPU-s, old deck | 101 | 84 | 81 | 95 |
| CPU-s | 93 | 83 | 60 | 75 |

With the one reference at 16 drivers (the planted fault `refpair_16_drivers`, the same bench on a
patched copy):

| Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| settle_ns | 5.6 | 111.85 (missed) | 111.85 (missed) | 0 |
| target_mv | 279.67 | 170.36 | 194.24 | 284.42 |
| loaded_mv | 279.67 | 199.45 | 194.22 | 284.42 |
| drift_mv_ns | 0.00001 | 0.87 | 0.0006 | 0.000004 |
| steady_drift_mv_ns | 0.00004 | 0.11 | 0.0114 | 0 |
| drift_limit_mv_ns | 0.0140 | 0.0085 | 0.0097 | 0.0142 |

At slow_cold both runs of the faulted pair are still moving (100 and 13 times the limit), and the start-up
run's last 10 ns lie 17 % above the steady run's. At slow_hot only the steady run is still moving, by 1.2
times the limit, so slow_cold is the corner that catches this fault with margin. The fault adds four
startup runs to the sign-off, about 4 CPU-minutes.
