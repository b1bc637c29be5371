# Model bench: run time per sample

## Symptom
The model command took 107 to 230 CPU-s a sample in the sign-off run of 2026-12-24 (135 to 153 s on
average by corner), against 40 s, and 123 to 150 CPU-s in a check of samples 1 and 2 at every corner
(model bench, three simulations at a time).

## Cause
Its runs, with their CPU seconds at typ, sample 1, before any change:

| Run | What it simulates | CPU-s |
|---|---|---|
| levels | driver, line and both data samplers over the whole stimulus, 182 ns | 28.8 |
| references | reference pair, 63 receivers of bus load and one receiver, 13 ns | 31.7 |
| offset slice | trim from a stored state, trimmed offsets and the gain, about 33 periods | 69.4 |
| noise | .noise and .ac runs | 2 |

The references run the slowest of them, 2.4 CPU-s per simulated nanosecond. Without the bus load the same
run took 15.4 CPU-s instead of 23.8 (typ, sample 1, 13 ns), so the bus load costs about a third of it.

## Fix
The levels run stops after the first eight zeros of the frame's last run of zeros, once the last two
zeros of each half repeat within 20 uV, and every later zero of that run takes the level of the zero two
bits before it. At every corner those zeros had settled to a pair of levels that alternate with the half
(-8.28 and -8.20 mV at typ, -4.65 and -4.96 mV at slow_hot, sample 1), so the model gets the same 128
levels with the same extremes (to 1 uV). The run ends at 152 ns (157 ns at slow_hot, where it needed four more
bits). The first zero after the run of 32 ones sets the largest zero at slow_hot, so the
ones are kept in full.

The offset slice settles its tap from its own operating point (offset-bench-runtime.md), and the gain
is taken from each half's second sample at each line level, five reading points a level instead of three
periods. The first sample keeps 10 % of the last input at slow_hot, which the earlier gain averaged in, so
the gain at slow_hot is 1.030 against 1.035 before. A pause that ngspice steps over during the gain now
reruns the trim and the gain with later reading points, as it does for the trim.

| Corner, samples 1 and 2 | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Before, CPU-s a sample | 123 to 130 | 127 to 130 | 124 to 126 | 134 to 150 |
| After, CPU-s a sample | 86 to 90 | 91 to 94 | 84 to 92 | 106, and 150 for a die that ran twice |

The references run is left as it is. At slow_hot its held vd still rises by 2 to 3 mV between the fourth
and the eighth period (70.7 to 72.2 mV for half 2, sample 1), so the three decisions of its last two periods
do not show a settled pair. What remains, by run: 15 to 18 CPU-s of levels, 17 to 22 s of references, 11
to 28 s to settle the trim slice, 9 to 11 s for the trim, 11 s for the trimmed offsets at typ and 18 to
24 s at the other corners, where they need a slice of their own and an offset can lie well outside the
search's first window (-9.9 mV at slow_hot), 7 to 10 s for the gain and 2 s for the noise. At fast_hot sample 1 ngspice
stepped over a pause during the gain, and the die was trimmed and measured again with its reading points
5 ps later, as the offset bench does.
