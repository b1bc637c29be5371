# Driver current while it holds a one

## Symptom
In a long run of ones the data driver drew 41 uA at typ, and the reference drivers drew the same way (reference pair 466 uW at typ, 1352 uW at fast_hot).

## Cause
The pull-up itself held the line. Its gate sat at an analog level just below its threshold, so the NAND that drove it sat at its own switching point, and both of its stacks conducted for as long as the run lasted.

## Fix
The pull-up now only makes the edge. Its NAND has a third input, armed, which is set while the input is low and cleared once the pull-up has been turned off. After the edge the NMOS stack of the NAND stays open, so the large gate costs nothing while the one is held. A keeper of 0.7 um holds the line instead. Its gate comes from a copy of the NAND scaled to one twelfth, which sits at the same switching point but draws a twelfth of the current.

The edge sensor is now switched off by armed once the edge has been cut, and the keeper runs from a sensor of its own at about 1.6 uA at typ (see vtdrv-frame-one-level.md).

The vtdrv bench prints `hold_ua` as the driver's supply current averaged over the last 5 ns of the frame's run of 32 ones, with the far-end sampler banks switching (two 1.35/0.6 um switches onto 128 fF each).

| Corner | hold_ua |
|---|---|
| typ | 6.5 |
| slow_cold | 0.58 |
| slow_hot | 2.5 |
| fast_hot | 20 |

The target of 10 uA applies at typ. At fast_hot the low thresholds raise the sensor and keeper currents, and that corner is not held to the target.

Before the keeper had its own sensor, the edge sensor and its diode load carried about 4 uA of the 9.1 uA at typ.
