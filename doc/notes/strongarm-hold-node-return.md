# Hold nodes after reset

## Symptom
After ev fell, hd stayed up to 80 mV above its sampled voltage until its switch closed again, so every
reconnection moved charge into the trim tap and the reference lines. In the first cut of the new clkgen,
which left 250 ps between ev falling and the samplers closing, hd was still 8 mV away at typ.

## Cause
The tail and the output nodes float or discharge slowly during reset, and the input devices keep part of
their channel charge, which their hold nodes gave up when the evaluation started. With 0.3 um resets the
tail took about 280 ps at typ to fall to a few millivolts.

## Fix
An NMOS of 1 um pulls the tail to ground while ev is low, and 0.6 um resets pull down xp and xn. clkgen
closes the samplers only after ev has fallen and passed through one inverter, the enabling NAND and the
output inverter: 250 ps at typ, 400 ps at slow_cold and 180 ps at fast_hot (clkgen testbench). The
receiver slice testbench compares every hold node, when its switch starts to close (gate at 2% of the
supply), with its value once the share switch had opened (shr below 5% of the supply). The largest
difference over the PRBS7 bits is 1.5 mV at typ, 0.4 mV at slow_cold, 1.2 mV at slow_hot and 4.6 mV at
fast_hot. Part of these figures is the start of evaluation overlapping the last of the share edge;
the waveforms show hd back within 0.1 mV at typ. In trim mode the tap moves by less than 0.3 mV from
this (trim-tap-pumped-by-hold-nodes.md).
