# Phase margin of the holding loops

## Symptom
The holding loop of the one reference had 27 degrees of margin at slow_cold. With the first version of the new keeper, whose gate came straight from the copy of the NAND, the data driver's own loop (line, a far-end sampler bank, no decoupling) had -5 degrees at typ when the keeper carried 5 to 60 uA, and the reference loop under the bus load had -6 to 25 degrees.

## Cause
The keeper gate is a high-impedance node driven by a stage of about 1 uA, so its pole sits near 100 MHz, close to the fb pole of the sensor and its diode load. The copy of the NAND gives 40 dB of gain from the line to the keeper gate. On the data line, with only about 1.1 pF (line, output capacitor and one bank), the loop crosses over near 300 MHz. The reference shares its near-end capacitor among several drivers, so it sees the same problem at a lower crossover, and its keepers carry tens of microamperes under the bus load.

## Fix
A diode-connected PMOS of 0.15/0.13 um on the keeper gate, and a keeper of 1.0/0.13 um, so the keeper is a mirror of 6.7 once it conducts. This lowers the gain of the keeper stage and moves its pole up. The one reference uses sixteen drivers and 50 pF at the near end.

The loop bench linearises each loop at its hold point, found by an operating point that a 20 ns transient then confirms (op_check_mv below 0.1 uV at every corner). At slow_cold the operating point needs ngspice's transient fallback, and the transient check confirms the point it finds. The bus load of 64 receivers is modelled for the ac analysis as 610 Ohm between r1 and r0 (2 T / C with 64 x 64 fF), the data sampler as one 2.7/0.6 um switch onto 128 fF, and the trim divider as the trim_div block with tm high. Since the keeper has its own sensor (see vtdrv-frame-one-level.md), the bench kills each loop by grounding both fb and kfb for ac.

| Corner | data (2, 10, 30 uA), worst | reference, bus load | with divider | idle | idle with divider |
|---|---|---|---|---|---|
| typ | 63.7 | 92.5 | 92.5 | 80.1 | 79.9 |
| slow_cold | 63.5 | 72.3 | 72.3 | 79.9 | 80.4 |
| slow_hot | 61.7 | 98.9 | 98.9 | 79.3 | 78.7 |
| fast_hot | 73.5 | 87.1 | 87.2 | 90.6 | 90.5 |

All figures are phase margins in degrees, from the schematic.

The price of the mirror is gain. Under the bus load the reference loop has only 8 to 22 dB at dc, which is why r1 sags under the load (see refpair-sag-and-margin.md).

## Attempts that did not work
- A keeper of 1.4 um (mirror ratio 9.3) on the keeper's own sensor: 50.6 degrees for the data loop at typ. 1.0 um gives 63.7 degrees.
- A Miller capacitor of 30 to 300 fF from the keeper gate to the line: the data loop fell to -21 degrees, and the idle reference to -10 degrees, because the line pole stays low when the keeper carries little current.
- Keeping the 2 um keeper and a 0.15/0.5 um gate diode: 54 to 80 degrees for the reference with eight drivers and 100 pF, but the data loop stayed near 0 degrees.
- More near-end capacitance alone (200 pF with eight drivers and the keeper gate straight from the NAND copy): 24 to 37 degrees.
