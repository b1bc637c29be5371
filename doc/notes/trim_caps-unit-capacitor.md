# Trim unit capacitor

## Symptom
A cap_cmim of the smallest size (1.14 um by 1.14 um, 2.1 fF) on xp moved the offset of the first sense
amplifier by 10.6 mV at typ, about seven LSBs. After the output nodes were made lighter (strongarm-energy.md),
the NMOS unit with its channel on the output node (0.15/0.13 um) moved it by 2.4 mV a code, above the
LSB of 2 mV, and its 30 junctions loaded each output node by about 3.6 fF at every code.

## Cause
The offset moves with the extra load on one output node relative to the node's own capacitance, and the
output nodes now carry only about 7 fF. A unit whose channel forms for the whole evaluation is too large.

## Fix
Each unit is a minimum NMOS with its gate on the output node and its source and drain on a control line
driven by a NAND of the bit and the sign. With the control low the channel forms only once the output
node rises past a threshold, so the unit adds its capacitance in the upper half of the evaluation; with
the control high it never forms. The output node sees only the gate overlap of an unused unit, about
0.19 fF (gmid_nmos, L = 0.13 um, 1.27 fF/um with the channel off), which puts about 2.9 fF on each
output node at every code. The trim_caps testbench gives at typ an LSB of 1.77 mV over the range of
+26.7 and -26.6 mV, with a largest step of 2.02 mV.
