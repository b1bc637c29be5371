# clkgen: share pulse that never switched

## Symptom
In the first clkgen, shr1 and shr2 peaked at 0.44 to 0.58 V at typ, so the share switch would never have closed, and the testbench measures of the shr edges found nothing.

## Cause
The pulse was the NOR of two taps of a delay chain driven from clk, one stage apart. Its width was one small inverter delay (about 40 ps at typ), shorter than the rise of a NOR with two PMOS in series into 5 fF. The chain also carried the select and several gate inputs on its first taps, so its stage delays were uneven.

## Fix
Each sense amplifier now times its own sequence from its trk. trk drives three minimum inverters, and shr is the NOR of trk and the third tap, so the pulse starts only after trk has fallen and lasts three stages. The same tap gates ev through a NAND and an inverter, one gate more than the path that ends shr. The shr pulse is now 57 ps wide at fast_hot and 129 ps at slow_cold.
