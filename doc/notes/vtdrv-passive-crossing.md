# One level at the crossings of passives and transistors

This failure is not fixed. The runs below were made on the earlier driver (keeper on the edge sensor, 1 x 52 um resistor, 84 fF banks) and have not been repeated on the present one.

## Symptom
The vtdrv bench, run once outside the signoff corners with fast transistors against worst-case passives (ff, 1.32 V, 105 C, res and cap wcs, slow line), gave a first one after zeros of only 207 to 240 mV against a frame mean of 268 mV. The largest deviation from the mean was 23 %, and the line reached 90 % of the mean only after 4 to 9 ns. With slow transistors against best-case passives (ss, 1.08 V, -40 C, res and cap bcs, fast line) the frame mean rose to 485 mV, with the overshoot at 52 mV and a deviation of 9.3 %.

At fast_hot with 1.08 V the bench stayed within its targets: mean 291 mV, deviation 9.8 %, rise 0.25 ns, fall 0.31 ns, holding current 13 uA.

## Cause
The edge is cut when the sensor sees the line plus the drop across the silicide resistor. The anticipation is the product of the pull-up current, set by the transistors, and the resistance, set by the rsil corner. Fast transistors with a high resistance cut the edge far below the level, and the small keeper then takes several bits to lift the line. Slow transistors with a low resistance cut too late.

## Fix
None yet. A cut that does not rest on the absolute product of pull-up current and resistance would be needed, for example a resistor replaced by a transistor of the pull-up's own type, so that its drop follows the pull-up current's corner.
