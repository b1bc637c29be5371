# One level that depends on the pattern

This failure is fixed at typ and fast_hot only.

## Symptom
With the final receiver load (each data sampler puts two 1.35/0.6 um switches onto 128 fF, and the two samplers reconnect to the line on alternate bits), the vtdrv bench at typ read a mean one of 303 mV with ones from 263 to 317 mV, a largest departure of 13.2 % against the target of 10 %. The other corners read 12.2 % (slow_cold), 14.3 % (slow_hot) and 9.9 % (fast_hot). Read one by one at typ, a one after two zeros sat at 279 mV, the second one of that run at 263 mV, a one after a lone zero (101) at 317 mV and a long run at 314 mV.

## Cause
A bank that reconnects while holding a zero (its hold node about 65 mV below ground after the pedestal) takes about 45 fC and pulls the line down by 35 to 40 mV. It reconnects at the launch of the bit that it will sample, so a one after two zeros takes this kick during its own edge, and the second one of the run takes a second kick with no edge to answer it. A bank that held a one takes almost nothing, so a one after a lone zero stays at the level of the edge.

The keeper was off when the second kick came. The edge sensor watches the pull-up side of the series resistor, so it pulls fb to about 0.1 V during every edge, and fb, with about 25 fF on it, then climbs back through its diode load for more than a bit. Until it does, the copy of the NAND holds the keeper gate at the supply.

## Fix
The keeper has a sensor of its own (1/0.5 um with a 0.16/0.25 um diode, the ratio of the edge sensor and its load) on about 6 fF, and the edge sensor is switched off by armed once the edge has been cut. The keeper is 1.0 um (mirror ratio 6.7) and the series resistor 1 x 58 um, which brings the edge of a one after a lone zero down to the keeper level at typ.

| Corner | one_mean_mv | one_low_mv to one_high_mv | one_deviation_pct | hold_ua | rise_ns | overshoot_mv |
|---|---|---|---|---|---|---|
| typ | 319 | 290 to 332 | 9.2 | 6.5 | 0.27 | 23 |
| slow_cold | 348 | 312 to 392 | 12.5 | 0.58 | 0.43 | 50 |
| slow_hot | 270 | 230 to 292 | 14.6 | 2.5 | 0.42 | 30 |
| fast_hot | 312 | 291 to 342 | 9.7 | 20 | 0.20 | 45 |

All figures come from the vtdrv bench on the schematic. The slow corners still miss the target. There the keeper sensor carries only 0.1 to 0.3 uA at the hold point, so its node follows the line with a time constant of a few nanoseconds. The loop bench puts the data loop's crossover at 32 MHz at slow_cold and 58 MHz at slow_hot, against 111 MHz at typ and 217 MHz at fast_hot. A kick is therefore not restored within the bit (at slow_cold a one after two zeros reads 354 mV, the second one 313 mV and the third 318 mV). The edge of a one after a lone zero also lands 40 mV above the keeper level at slow_cold (391 against 352 mV), which a loop that only pulls up cannot remove. The rise at slow_hot (0.42 ns) misses 0.35 ns, as it did before this change (0.39 ns with the same load), because the longer resistor cuts the edge earlier.

## Attempts with the final load
Each attempt below was run in the vtdrv bench at the corners that have a figure (largest departure from the mean, in %). From the fourth row on, the keeper sensor sits on the pull-up side and the edge sensor is off in hold.

| Change | typ | slow_cold | slow_hot | fast_hot | Other figures |
|---|---|---|---|---|---|
| Keeper sensor on the pull-up side (top), edge sensor off in hold | 10.5 | | | | hold 6.5 uA, the edge of a 101 one rose to 356 mV |
| The same sensor on the line (out) | 12.4 | | | | keeper fires during the edge, ones up to 392 mV |
| Keeper sensor 2 and 3 times wider | 12.8, 13.1 | | | | second one unchanged at 288 mV, hold 8.1 and 9.9 uA |
| Series resistor 58 um | 11.3 | | | | |
| Resistor 58 um, keeper 1.4 um (mirror 9.3) | 8.1 | 12.7 | 14.5 | 10.1 | data loop 50.6 deg at typ |
| As above, keeper sensor twice as wide | 7.9 | 12.7 | 13.0 | 12.6 | hold 8.1 uA |
| Resistor 58 um, copy of the NAND 1/8 and keeper 1.4 um | 8.1 | | | | hold 8.9 uA |
| Resistor 58 um, keeper 1.0 um (kept) | 9.2 | 12.5 | 14.6 | 9.7 | data loop 61.7 to 73.5 deg |
| Original driver, output capacitor 0.6 pF | 19.7 | | | | the edge level fell to 230 mV |
| Original driver, keeper level 11 mV lower (XM21 0.5 um) | 12.9 | | | | |

Reaching 10 % at the slow corners needs a keeper path that stays fast on a fraction of a microampere, for example a sensor with a current-source load from a bias that does not collapse at slow_cold, or a smaller kick from the receiver's data samplers.

## Earlier load
With the earlier banks (two 1.25/0.75 um switches onto 84 fF) the same driver, with a 0.7 um keeper on the edge sensor's fb and a resistor of 52 um, was within 10 % at every corner. Its record follows.

### Symptom
With the receiver's data samplers at the far end, the line at the sampling edge of a one ranged from 252 mV (second and third ones of a run) to 366 mV (late in a long run) at slow_cold, and from 258 to 311 mV at typ.

### Cause
Each sampler bank is two switches of 1.25/0.75 um onto 84 fF. When a bank opens, its channel charge leaves the hold node about 110 mV below ground after a zero and about 70 mV below the line after a one. The bank that reconnects at the start of the second one of a run therefore pulls the line down by 35 to 45 mV. A bank that held a one, reconnecting as the line rises after a lone zero (pattern 101), gives the line charge instead and leaves it about 25 mV high.

The first cut made things worse in two ways. The sensor watched the pull-up side of the series resistor, whose drop during the edge is larger than the one level, so the cut came at a fixed time after turn-on and the pull-up delivered a fixed charge whatever the bank had stored. The keeper that was meant to correct the rest was the pull-up itself, driven through a diode load that lifted the feedback node so slowly that it returned only in the fourth bit, and it then overshot. Because the holding loop can only pull up, these overshoots added up over a long run.

### Fix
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

### Attempts that did not work
The figures of the first three are half the spread over the mean, from an earlier version of the bench.

- Armed NAND and keeper with the rppd resistor of the first cut and no output capacitor: 6.7 % at typ, 16.7 % at slow_cold, 12.3 % at slow_hot, 12.2 % at fast_hot.
- The same with three times the bias in the sensor and keeper path (20 uA at typ): still 12 % at the hot corners, because the edge, not the keeper, set the level there.
- rsil of 1 x 46 um without the output capacitor: 7.6 %, 12.0 %, 12.7 % and 12.2 %.
- A separate low-current comparator on the line driving a keeper and an NMOS sink with a dead band, enabled after the edge: the control nodes, at about 2 uA, take about 1 ns to swing, so the keeper overshot by 90 mV at typ and the sink took several bits to pull the line back.
