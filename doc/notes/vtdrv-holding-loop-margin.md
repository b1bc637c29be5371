# Phase margin of the holding loops

## Symptom
The holding loop of the one reference had 27 degrees of margin at slow_cold. With the first version of the new keeper, whose gate came straight from the copy of the NAND, the data driver's own loop (line, a far-end sampler bank, no decoupling) had -5 degrees at typ when the keeper carried 5 to 60 uA, and the reference loop under the bus load had -6 to 25 degrees.

## Cause
The keeper gate is a high-impedance node driven by a stage of about 1 uA, so its pole sits near 100 MHz, close to the fb pole of the sensor and its diode load. The copy of the NAND gives 40 dB of gain from the line to the keeper gate. On the data line, with only about 1.1 pF (line, output capacitor and one bank), the loop crosses over near 300 MHz. The reference shares its near-end capacitor among several drivers, so it sees the same problem at a lower crossover, and its keepers carry tens of microamperes under the bus load.

## Fix
A diode-connected PMOS of 0.15/0.13 um on the keeper gate, and a keeper of 0.7/0.13 um, so the keeper is a mirror of 4.7 once it conducts. This lowers the gain of the keeper stage and moves its pole up. The one reference uses sixteen drivers and 50 pF at the near end.

The loop bench linearises each loop at its hold point, found by an operating point that a 20 ns transient then confirms (op_check_mv below 0.1 uV at typ). The bus load of 64 receivers is modelled for the ac analysis as 930 Ohm between r1 and r0 (2 T / C), and the trim divider as the trim_div block with tm high.

| Corner | data (2, 10, 30 uA), worst | reference, bus load | with divider | idle | idle with divider |
|---|---|---|---|---|---|
| typ | 66.8 | 90.3 | 90.4 | 81.7 | 81.7 |
| slow_cold | 76.9 | 83.8 | 83.9 | 84.7 | 85.0 |
| slow_hot | 68.4 | 97.3 | 97.4 | 81.6 | 81.3 |
| fast_hot | 71.3 | 86.2 | 86.3 | 90.4 | 90.3 |

All figures are phase margins in degrees, from the schematic.

The price of the mirror is gain. Under the bus load the reference loop has only 7 to 22 dB at dc, which is why r1 sags under the load (see refpair-sag-and-margin.md).

## Attempts that did not work
- A Miller capacitor of 30 to 300 fF from the keeper gate to the line: the data loop fell to -21 degrees, and the idle reference to -10 degrees, because the line pole stays low when the keeper carries little current.
- Keeping the 2 um keeper and a 0.15/0.5 um gate diode: 54 to 80 degrees for the reference with eight drivers and 100 pF, but the data loop stayed near 0 degrees.
- More near-end capacitance alone (200 pF with eight drivers and the keeper gate straight from the NAND copy): 24 to 37 degrees.
