# Trim unit capacitor

## Symptom
A cap_cmim of the smallest size (1.14 um by 1.14 um, 2.1 fF) on xp moves the offset of the sense amplifier by 10.6 mV at typ. This is about seven LSBs, so no binary array of MIM capacitors can give an LSB of 1.5 mV.

## Cause
The output nodes of the input pair carry about 25 fF, and the offset moves by about 5 mV per fF of extra load. An LSB of 1.5 mV needs about 0.3 fF per unit.

## Fix
Each unit is an NMOS (w=0.15 um, l=0.243 um) with source and drain on the output node and its gate driven by bit and sign. The channel adds the unit capacitance only while the gate is high. The length is the trim knob: 0.225 um gave an average LSB of 1.37 mV and 0.243 um gives 1.49 mV. The transfer compresses by about 20% from code 1 to code 15, so the first step is 1.69 mV while the average over the range is 1.49 mV.
