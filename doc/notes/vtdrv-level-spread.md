# One-level spread over the corners

## Symptom
With a fixed-gate weak PMOS load (gate at vss), the static one level ran from 0.22 V at fast_hot to 0.40 V at slow_cold, which leaves no margin on the 0.20 V to 0.40 V window.

## Cause
The sensor threshold moves by about 0.24 V between slow_cold and fast_hot at every length in the threshold table, while the load current changes by less than a factor of three.

## Fix
The sensor load is a diode-connected PMOS (0.4/0.25 um), and the level is where the sensor current lifts the NAND input to the NAND's switching point. The diode current at that point depends on the PMOS threshold and the supply almost as strongly as the sensor current does, so the two shifts largely cancel. The level that the keeper holds (static_one_mv in the vtdrv bench, input tied high) is 333 mV at typ, 352 mV at slow_cold, 281 mV at slow_hot and 318 mV at fast_hot. The keeper's own sensor has the same ratio to its diode load as the edge sensor.

The edge is cut dynamically, and that level would fall less with temperature than the static one. The silicide series resistor (see vtdrv-frame-one-level.md) makes the cut earlier when hot, so the mean data one of the frame stays within 14 mV of the static level at every corner.

A precharge PMOS gated by the input restores the feedback node to the supply during every zero, so an isolated zero followed by a one still starts from a full feedback level.
