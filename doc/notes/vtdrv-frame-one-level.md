# One level that depends on the pattern

## Symptom
With the receiver's data samplers at the far end, the line at the sampling edge of a one ranged from 252 mV (second and third ones of a run) to 366 mV (late in a long run) at slow_cold, and from 258 to 311 mV at typ.

## Cause
Each sampler bank is two switches of 1.25/0.75 um onto 84 fF. When a bank opens, its channel charge leaves the hold node about 110 mV below ground after a zero and about 70 mV below the line after a one. The bank that reconnects at the start of the second one of a run therefore pulls the line down by 35 to 45 mV. A bank that held a one, reconnecting as the line rises after a lone zero (pattern 101), gives the line charge instead and leaves it about 25 mV high.

The first cut made things worse in two ways. The sensor watched the pull-up side of the series resistor, whose drop during the edge is larger than the one level, so the cut came at a fixed time after turn-on and the pull-up delivered a fixed charge whatever the bank had stored. The keeper that was meant to correct the rest was the pull-up itself, driven through a diode load that lifted the feedback node so slowly that it returned only in the fourth bit, and it then overshot. Because the holding loop can only pull up, these overshoots added up over a long run.

## Fix
The edge is cut by the armed NAND (see vtdrv-holding-current.md), and the following changes bring every one of the frame within 10 % of the mean.

- The series resistor is a kit rsil of 1 x 52 um (about 360 Ohm at 27 C). Its +3100 ppm/K makes the cut earlier when hot, which offsets the falling sensor threshold, so the edge level and the level that the keeper holds stay close at every corner. With rppd the data ones sat 45 mV above the keeper level at slow_hot.
- A 0.3 pF cap_cmim at the driver output shrinks every bank kick by about a quarter. It costs about 20 uW at typ on the PRBS7 bits.
- The keeper restores the bank kicks within a few bits and no longer overshoots in long runs.

The vtdrv bench (128-bit frame, two far-end banks switched on alternate bits) prints the mean, the extremes and the largest deviation from the mean.

| Corner | one_mean_mv | one_low_mv to one_high_mv | one_deviation_pct |
|---|---|---|---|
| typ | 306 | 277 to 317 | 9.5 |
| slow_cold | 354 | 329 to 387 | 9.2 |
| slow_hot | 267 | 241 to 287 | 9.7 |
| fast_hot | 295 | 274 to 319 | 8.3 |

The margin to 10 % is small at every corner. The largest deviations are still the second one of a run (low) and the one after a lone zero (high), so a smaller charge injection in the receiver's data samplers would give the most margin.

## Attempts that did not work
The figures of the first three are half the spread over the mean, from an earlier version of the bench.

- Armed NAND and keeper with the rppd resistor of the first cut and no output capacitor: 6.7 % at typ, 16.7 % at slow_cold, 12.3 % at slow_hot, 12.2 % at fast_hot.
- The same with three times the bias in the sensor and keeper path (20 uA at typ): still 12 % at the hot corners, because the edge, not the keeper, set the level there.
- rsil of 1 x 46 um without the output capacitor: 7.6 %, 12.0 %, 12.7 % and 12.2 %.
- A separate low-current comparator on the line driving a keeper and an NMOS sink with a dead band, enabled after the edge: the control nodes, at about 2 uA, take about 1 ns to swing, so the keeper overshot by 90 mV at typ and the sink took several bits to pull the line back.
