# Driver overshoot from the sensor delay

## Symptom
With the sensor gate on the line (out), a data one settled 300 to 420 mV above the static one level at typ, against the limit of 0.10 V.

## Cause
At the one level the long sensor carries only about 1 uA/um, while the feedback node holds some 10 fF. The node therefore falls about 150 to 200 ps after the line crosses the level, and the NAND needs another 50 to 130 ps to lift the pull-up gate. At an edge rate of 2 V/ns the line runs far past its level before the pull-up stops. A cascode under the sensor did not help, because its source node starts near 0.9 V and must be discharged first.

## Fix
The pull-up now drives the line through a kit rppd of about 320 ohm (w = 3 um, l = 3.4 um), and the sensor gate sits on the pull-up side of it (node top). During an edge the sensor sees the line plus the IR drop of the pull-up current, so it trips early by roughly the edge rate times the loop delay. At hold no current flows and the sensor sees the line itself. The pull-down connects to out directly, so the falling edge does not pass through the resistor.

You should keep the resistor between 3.2 um and 3.6 um long. At l = 3.8 um the driver stops short of 90 % of its level at typ and slow_cold and waits for the slow top-up of the holding loop (rise about 12 ns). At l = 3.0 um the slow_hot overshoot grows past 0.10 V.
