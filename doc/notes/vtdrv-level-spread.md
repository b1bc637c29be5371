# One-level spread over the corners

## Symptom
With a fixed-gate weak PMOS load (gate at vss), the static one level ran from 0.22 V at fast_hot to 0.40 V at slow_cold, which leaves no margin on the 0.20 V to 0.40 V window.

## Cause
The sensor threshold moves by about 0.24 V between slow_cold and fast_hot at every length in the threshold table, while the load current changes by less than a factor of three.

## Fix
The feedback load is now a diode-connected PMOS (w = 0.8 um, l = 0.25 um). Its current at the NAND trip point depends on the PMOS threshold and the supply almost as strongly as the sensor current does, so the two shifts largely cancel. The static level spans 0.245 V (slow_hot) to 0.33 V (slow_cold). Note that slow_hot, not fast_hot, is now the lowest corner.

A precharge PMOS gated by the input restores the feedback node to the supply during every zero, so an isolated zero followed by a one still starts from a full feedback level.
