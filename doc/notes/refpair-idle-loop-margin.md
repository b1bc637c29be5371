# Reference pair: idle loop margin at slow_cold

## Symptom
With the keeper rework and the pair at 48 drivers and 60 pF, the loop bench gave the idle reference loop
(bleed only, no bus load) 53.8 deg at slow_cold and 49.0 deg at the slow_bcs crossing, against the 60 deg
that every holding loop must keep. The row driver_stability (45 deg) was met.

## Cause
The bleed of 1.2/10 um carried about 12 uA at typ, so each of the 48 idle keepers conducted well
under 1 uA. Its diode-connected gate and its own sensor node then sat deep in weak inversion, and their pole
came down near the idle crossover of 24 MHz. The loaded loop, where the bus load sets the current, kept
86 deg.

## Fix
The bleed is 4.8/10 um, 49 uA at 0.33 V at typ (about 1 uA a keeper). Loop bench, schematic
(`signoff sim signoff/link.toml loop`, `signoff sim benches/crossings.toml loop`):

| Loop margin (deg) | typ | slow_cold | slow_hot | fast_hot | slow_bcs | fast_wcs | fast_hot_low |
|---|---|---|---|---|---|---|---|
| reference, idle, before | 78.2 | 53.8 | | | 49.0 | | |
| reference, idle | 68.4 | 74.2 | 65.5 | 89.2 | 70.9 | 89.6 | 87.3 |
| reference, loaded | 80.6 | 85.2 | 82.7 | 77.5 | 77.5 | 80.1 | 80.2 |
| data driver | 63.7 | 63.5 | 61.7 | 73.5 | 74.5 | 78.0 | 76.3 |

The bleed adds about 42 uW at typ to the reference pair (ref_power_uw 1174 to 1216 in the channel bench).
