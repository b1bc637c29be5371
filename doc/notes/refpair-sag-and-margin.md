# Reference sag under the bus load

This failure is not fixed.

## Symptom
Under the load of 64 receivers, r1 just before each sampling edge lies far below the level that the same pair holds with the samplers tracking and nothing shared. The startup bench reads both after a 100 ns supply ramp.

| Corner | r1 with samplers tracking (mV) | r1 under the bus load (mV) | r1_error_mv | r1_ripple_mv | r0_error_mv | settle_ns |
|---|---|---|---|---|---|---|
| typ | 332 | 283 | 49 | 0.75 | 2.5 | 3.1 |
| slow_cold | 350 | 221 | 131 | 3.3 | 3.1 | 85.6 |
| slow_hot | 281 | 203 | 79 | 2.9 | 13.5 | 15.6 |
| fast_hot | 318 | 285 | 33 | 0.85 | 2.1 | 0 |

These figures are for the drivers whose keeper has its own sensor (see vtdrv-frame-one-level.md), with the final bus load, from the schematic.

The ripple, the spread of r1 over the last eight sampling edges, shows that r1 does settle to the same value every bit. What remains is a steady sag of the loaded level. The target is 5 mV for r1 and r0.

## Cause
The receivers take about 0.4 pC from r1 every bit, an average of 300 to 380 uA that the keepers of the sixteen drivers must supply. The keeper is a mirror of 4.7 on a diode-loaded gate (see vtdrv-holding-loop-margin.md), so the loop has only 7 to 22 dB of gain under this load, and the level falls by the load current over the loop transconductance. At slow_cold the keepers run out of drive altogether. The stronger keeper and gate of the earlier versions gave up to 40 dB and r1 within 2 mV at typ, but the data driver's own loop then had no phase margin, and the same cell serves both.

r0 is limited by the receivers' switches and the line: after each reconnection it decays with about 300 ps, and in this bench the buses reconnect 0.3 to 0.9 ns after the clock edge, leaving 0.4 to 0.9 ns before the next sampling edge.

## Attempts
- Eight drivers, 60 pF, keeper gate straight from the copy of the NAND: r1 within 2 mV at typ, but 35 mV at slow_cold, where the loop oscillated (r1 varied by 53 mV from bit to bit).
- Eight drivers and 100 pF with a 0.15/0.5 um gate diode and a 2 um keeper: margins of 62 to 82 degrees, r1 low by 5 mV at typ, 42 mV at slow_cold and 23 mV at slow_hot, but the data driver's own loop at -5 to 5 degrees.
- Thirty-two drivers of the present cell and 50 pF: r1 low by 15 mV at typ, 79 mV at slow_cold and 37 mV at slow_hot, for 1.0 mW at typ and 1.7 mW at fast_hot.
- A bleed NMOS of 12/2 um in place of 1.2/10 um, which shortens the span of keeper current from idle to loaded: 4.6 mV at typ with eight drivers and 60 pF, but with the unstable keeper gate of the first attempt.

Reaching 5 mV at every corner needs a holding stage for the reference lines with both more gain and a faster second pole than the data driver can afford on its 10 uA. That is a change to the architecture (a reference driver of its own, or a regulator), which has not been made.
