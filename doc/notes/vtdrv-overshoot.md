# Driver overshoot from the sensor delay

## Symptom
With the sensor gate on the line (out), a data one settled 300 to 420 mV above the static one level at typ, against the limit of 0.10 V.

## Cause
At the one level the long sensor carries only about 1 uA/um, while the feedback node holds some 10 fF. The node therefore falls about 150 to 200 ps after the line crosses the level, and the NAND needs another 50 to 130 ps to lift the pull-up gate. At an edge rate of 2 V/ns the line runs far past its level before the pull-up stops. A cascode under the sensor did not help, because its source node starts near 0.9 V and must be discharged first.

## Fix
The pull-up drives the line through a series resistor, and the sensor gate sits on the pull-up side of it (node top). During an edge the sensor sees the line plus the IR drop of the pull-up current, so it trips early. When the line holds a one, no current flows through the resistor and the sensor sees the line itself. The pull-down and the keeper connect to out directly, so neither the falling edge nor the holding current passes through the resistor.

The resistor is now a kit rsil of 1 x 58 um, whose temperature coefficient also holds the one level over the corners (see vtdrv-frame-one-level.md). The overshoot, the frame's peak less its mean one level in the vtdrv bench with the final sampler load, is 23 mV at typ, 50 mV at slow_cold, 30 mV at slow_hot and 45 mV at fast_hot. A shorter resistor raises the level and the overshoot: at 1 x 52 um the highest one at typ was about 20 mV higher.
