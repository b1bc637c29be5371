# Trim tap against the sampled midpoint under the bus load

## Symptom
The tap bench was meant to show how far the trim tap lies from the sampled midpoint hm when the lane
is trimmed on the real reference pair, which the offset and model commands cannot see because their
slice has steady references. It saved only r1, r0 and the lane's trk phases over 50 ns and reported
the time average of (r1 + r0)/2 less its value where the reference switches open. Neither v(tap) nor hm
was simulated, and 50 ns is one time constant of the tap at typ, so the figure could not show where the
tap settles. Nothing read the figure either.

## Cause
The figure stood in for a measurement that nobody had made. Simulated, the two nodes cannot be compared
directly. The tap is kicked down by about 50 mV when a half opens and up by about 30 mV when it
reconnects, and recovers within about 0.3 ns each time, and hm is left about 37 mV below the references' midpoint at typ by the charge of
the reference and share switches. The tap switches give hd nearly the same step, which is what the
sampler's matched units are for, so the sense amplifier sees the held v(hd) - hm, a few tenths of a
millivolt at typ.

## Fix
The tap bench runs the lane in trim mode at code 0 with the reference pair, the lines and the bus load
for 600 ns from its operating point, and saves the tap, the hold nodes and the phases of both halves.
`benches/tap_post.py` takes each decision of both halves and gives:

| Figure | Meaning |
|---|---|
| held_less_hm_mv | held v(hd) - hm once the share switch has opened, what the sense amplifier sees |
| tap_less_hm_mv | mean of v(tap) over the period before the tap switch opens, less hm (carries hm's pedestal) |
| tap_less_middle_mv | the same mean less the mean of (r1 + r0)/2 over that period, the divider's own error |
| tap_ripple_error_mv | the old figure, over the last 50 ns |
| *_tau_ns, *_unsettled_mv | time constant of the approach, and how far the run's end is from its fitted level |

The references settle within about 50 ns, so from 60 ns on each figure is fitted as one exponential
with a level for each half, and the fit must span two time constants or the measurement fails. The
runs cover 6.7 to 18 time constants, so the fit adds at most 0.03 mV to the run's own last decisions.
Cut to two time constants after 60 ns, the same fit gives 0.304 mV at typ (180 ns) and 0.626 mV at
slow_cold (220 ns), against 0.303 and 0.655 mV from the whole 600 ns runs, whose last decisions lie
0.0004 and 0.024 mV from their fitted levels.

The offset slice's figure for the same die is the offset command's tap_error_mv, the held v(hd) - hm in
trim mode with steady references (offset command, nominal die, `--samples 0`). The difference between
the two is the part that the commands do not see.

## Results
Tap bench (`signoff sim signoff/link.toml tap --corner X --schematic`, with `--at vdd=1.2 --at temp=27`
at slow_cold and fast_hot for the ss and ff dies at the trim condition) and offset command (`--samples 0
--schematic`), nominal die. The production trim runs at 1.2 V and 27 C, so the first three columns are
the trim condition of a typical, slow and fast die. The last three are the sign-off corners themselves,
where no trim runs. Each tap run took 960 to 1180 CPU-s, two at a time on a shared machine.

| Figure (mV) | tt, 1.2 V, 27 C | ss, 1.2 V, 27 C | ff, 1.2 V, 27 C | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| held_less_hm_mv, lane | 0.30 | 1.23 | -1.50 | 0.65 | -1.85 | -4.95 |
| tap_error_mv, offset slice | -0.28 | 1.49 | -1.78 | | | |
| lane less slice | +0.58 | -0.26 | +0.28 | | | |
| tap_less_middle_mv | 0.02 | 0.03 | -0.04 | 0.07 | -0.29 | -2.75 |
| tap_ripple_error_mv | 0.52 | -0.54 | 0.84 | -0.73 | -3.15 | 1.13 |
| tap_less_hm_mv | 36.6 | 30.4 | 43.6 | 24.5 | 23.7 | 49.3 |
| tap time constant (ns) | 51 | 69 | 36 | 80 | 58 | 30 |

The ripple estimate from the references alone has the sign of the lane less the slice at the three trim
conditions but not its size (0.52 against 0.58 mV for tt, -0.54 against -0.26 mV for ss, 0.84 against
0.28 mV for ff), and at the hot corners the divider's own error (tap_less_middle_mv) outweighs it. At
fast_hot the tap itself sits 2.75 mV below the references' mean. Its cause has not been looked into,
since no trim runs there.

## Decision on the trim step
The part that the offset and model commands miss at the trim condition is at most 0.6 mV: +0.58 mV for
a typical die, -0.26 mV for a slow one and +0.28 mV for a fast one. The trim search cancels the held
v(hd) - hm along with the sense amplifier's offset, so the lane's trimmed offset is the slice's shifted
by this part, to within the trim's own step. Added to the trimmed offsets of the last sign-off run, the
worst becomes 3.2 mV at 1.2 V and 27 C (budget 4 mV, row 5 mV), and 4.9 and 8.3 mV at 1.08 V, -40 C
and 105 C (budget 9 mV, row 12 mV). The eye margin falls by at most the same 0.6 mV, from its smallest
of 45.5 mV. The part is therefore not added to the trim step of the commands, and is counted in the
trimmed-offset budget as divider error.

The tap's budget of 1 mV at the trim condition, the hold part and this part together, holds for the
nominal die (0.30 mV at typ). With the hold part of the last sign-off's 40 dies (-0.98 to 0.48 mV) and
this part taken as the same for every die, the sum runs from -0.40 to 1.06 mV, so the worst die is 0.06
mV over that budget. This is an estimate, since the tap bench runs the nominal die only.
