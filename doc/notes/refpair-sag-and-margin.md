# Reference sag under the bus load

This failure is only partly fixed. The loaded one reference now holds a steady level at every corner, but that level lies 30 to 90 mV below the idle level, and at slow_cold it takes about 40 ns to settle after the bus starts and then creeps back by 3 mV over the frame.

## Symptom
With sixteen drivers and 50 pF at the near end, the channel bench at slow_cold (schematic) saw r1 fall from 345 mV at the operating point to 142 mV within 60 ns and then recover at about 0.3 mV/ns. The sampled r1 spread by 60.7 mV over the frame, the sampled swing was only 133 mV, and the drift row failed at 16.5 %. A scratch bench of the pair alone with the bus load and the bench clock showed the same fall at slow_cold (145 mV at 80 ns, 172 mV at 190 ns) and a steady 262 mV at typ.

## Cause
The receivers take about 0.6 pC from r1 every bit, an average of 400 to 500 uA. With the inputs tied high the edge pull-ups of the drivers fire once at start-up and then stay latched off, so only the keepers carry this current. A DC sweep of one vtdrv with its input high and its output forced (schematic, from a scratch deck that is not kept) gives the keeper's current and transconductance:

| Corner | Keeper off above (mV) | gm at 0.25 to 0.30 V (mS) | Current at 0.10 V (uA) |
|---|---|---|---|
| typ | 320 | 0.58 | 85 |
| slow_cold | 355 | 0.14 | 42 |
| slow_hot | 280 | 0.29 | 44 |
| fast_hot | 300 | 1.05 | 135 |

The loaded level therefore sits below the idle level by the load current over the keepers' total transconductance. With sixteen drivers at slow_cold each keeper must carry about 30 uA. Its sensor is then nearly off and the sensor node rises on the weak-inversion current of its diode load, at a fraction of a millivolt per nanosecond, so the keepers reach that current only after microseconds (the operating point with the 610 Ohm equivalent of the bus load gives 207 mV, the transient 145 mV at 80 ns).

The operating point of the pair with the 610 Ohm equivalent, with the number of drivers on the one line (mV):

| Drivers | typ loaded / idle | slow_cold loaded / idle | slow_hot loaded / idle | fast_hot loaded / idle |
|---|---|---|---|---|
| 16 | 262 / 317 | 208 / 346 | 201 / 273 | 253 / 298 |
| 32 | 282 / 318 | 253 / 347 | 227 / 274 | 265 / 302 |
| 48 | 290 / 319 | 275 / 348 | 237 / 274 | 270 / 305 |
| 64 | 293 / 319 | 289 / 348 | 242 / 275 | 272 / 308 |

## Fix
The one reference has 48 drivers and 60 pF (six plates of 10 pF) at the near end, the zero reference keeps eight drivers, and the bleed is unchanged. Each keeper now carries about 10 uA under the load, and the sensor nodes stay where their diode loads still conduct. The figures of this pair (schematic):

| Bench | Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| loop | phase_margin_deg (data driver included) | 67.7 | 65.6 | 69.3 | 72.3 |
| loop | reference margin loaded / idle (deg) | 79.7 / 78.5 | 82.7 / 65.6 | 84.4 / 80.0 | 76.8 / 91.8 |
| loop | the same with the divider (deg) | 79.7 / 77.9 | 82.7 / 66.1 | 84.4 / 79.0 | 76.8 / 91.5 |
| loop | crossover loaded / idle (MHz) | 57 / 28 | 11 / 21 | 26 / 11 | 100 / 2.4 |
| startup | settle_ns | 0 | 61.9 | 3.1 | 0 |
| startup | loaded_mv / static_mv | 293 / 319 | 256 / 348 | 226 / 274 | 278 / 303 |
| startup | r1_error_mv / r0_error_mv | 26.3 / 2.4 | 93.5 / 4.2 | 50.7 / 15.4 | 26.1 / 2.2 |
| startup | r1_ripple_mv (last eight edges) | 0.7 | 3.3 | 3.4 | 0.9 |
| channel | errors, drift_pct | | 0, 8.3 | | |
| channel | r1_spread_mv, swing_mv | | 8.9, 231 | | |

At slow_cold in the channel bench r1 falls from 348 mV to 239 mV at 40 ns and then creeps back to 242 mV over the rest of the frame. The channel bench at typ was run with the 30 pF pair only (errors 0, power_uw 335, ref_power_uw 1267, drift 4.9 %, r1_spread_mv 0.58, swing 292 mV). The lane's own power does not depend on the pair's decoupling, but that run is not repeated for the 60 pF pair.

## Attempts
| Pair | Result (schematic) |
|---|---|
| 16 drivers, 50 pF (before) | slow_cold: r1 collapses to 142 mV, r1_spread_mv 60.7, drift 16.5 %; loop margin 85 to 89 deg |
| 48 drivers, 30 pF | channel at slow_cold: errors 0, drift 8.3 %, r1_spread_mv 11.8 (r1 undershoots to 235 mV at 25 ns and holds 242 mV from 50 ns), swing 227 mV. Channel at typ as above. Loop reference margins 53.3 deg idle at slow_cold (crossover 33 MHz), 68.2 deg loaded at fast_hot (157 MHz), 70.6 to 77.7 elsewhere. Startup settle_ns 0, 44.4, 0, 0 and r1_error_mv 26.0, 92.9, 50.5, 25.1 (typ, slow_cold, slow_hot, fast_hot), r0_error_mv 15.4 at slow_hot |
| 64 drivers, 30 pF | channel at slow_cold: errors 0, drift 7.6 %, r1_spread_mv 7.1, swing 245 mV, r1 settled to 257 mV by 40 ns. Loop bench not run; the idle crossover at slow_cold would rise by about a fifth over the 48-driver pair with 30 pF and its margin fall below 53 deg (estimate) |
| 48 drivers, 60 pF (present) | table above |

Earlier attempts with the keeper of other driver versions are kept here because they bound the same trade:
- Eight drivers, 60 pF, keeper gate straight from the copy of the NAND: r1 within 2 mV at typ, but 35 mV at slow_cold, where the loop oscillated (r1 varied by 53 mV from bit to bit).
- Eight drivers and 100 pF with a 0.15/0.5 um gate diode and a 2 um keeper: margins of 62 to 82 degrees, r1 low by 5 mV at typ, 42 mV at slow_cold and 23 mV at slow_hot, but the data driver's own loop at -5 to 5 degrees.
- A bleed NMOS of 12/2 um in place of 1.2/10 um: 4.6 mV at typ with eight drivers and 60 pF, but with the unstable keeper gate of the first attempt.

## What remains
Three targets are not met with drivers of the vtdrv cell:
- r1 within 5 mV of its idle level (startup r1_error_mv, 26 to 94 mV). The sag is the load current over N x gm. For 5 mV at 450 uA the pair needs about 90 mS, which is 640 keepers at slow_cold and 155 at typ.
- r1 within 5 mV over the channel frame at slow_cold (r1_spread_mv 8.9). The frame starts 22.5 ns after the bus starts, and the step from idle to loaded is about 105 mV at slow_cold. Settling it to 5 mV in that time needs a loaded time constant under about 7 ns and no undershoot. Less capacitance speeds the first part of the step but undershoots (11.8 mV with 30 pF), and 64 drivers reach 7.1 mV at the cost of loop margin.
- r0 within 5 mV at slow_hot (startup r0_error_mv 15.4, loaded r0 11 mV). r0 is returned through the line and the receivers' switches, which are slowest when hot, and more zero drivers only lower the part of that resistance that is theirs.

The loop margin is met (65.6 deg at least) only because the crossover is kept low. With 30 pF the idle keepers crossed over at 33 MHz at slow_cold, where the keepers' internal pole costs 37 degrees, and the margin fell to 53.3 deg. The settling at slow_cold and the loop margin therefore pull against each other through the same crossover, since a keeper's gm at slow_cold is a seventh of its gm at fast_hot. Meeting the first two targets needs a holding stage for the reference lines with more transconductance than the data driver's keeper and a faster internal pole, for example a reference driver of its own or a regulator with a wide PMOS pass device. That is a change to the architecture, which has not been made. The loop figures above were taken with the keeper before its rework. With the reworked keeper the idle loop kept only 53.8 deg at slow_cold, and a wider bleed on r1 brought every loop back above 60 deg (note "Reference pair: idle loop margin at slow_cold").
