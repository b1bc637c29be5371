# Hold nodes after reset

## Symptom
After ev fell, hd stayed up to 80 mV above its sampled voltage until its switch closed again, so every reconnection moved charge into the trim tap and the reference lines.

## Cause
The tail node floated during reset and discharged only slowly through the input devices. The gate charge of the input devices depends on the tail voltage, so the hold nodes could not return to their sampled voltages while the tail was still high.

## Fix
An NMOS (XMRT, 2 um) pulls the tail to ground while ev is low, and the resets of xp and xn are 2 um wide. The input devices then return to the state they had while the samplers tracked. In the slice testbench the samplers reconnect 150 ps after ev has fallen (200 ps after it starts to fall), and hd is then within 0.12 mV of its sampled voltage at typ, 7.4 mV at fast_hot and 13.6 mV at slow_cold. clkgen must leave at least this gap between ev falling and trk rising. The tail reset delays the start of evaluation by about 40 ps at slow_cold.
