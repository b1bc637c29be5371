# Reference loop stopped at fast_hot

## Symptom
At fast_hot the one reference held 292 mV with the pull-up gates at 1.25 V, and the 2 uA divider draw moved r1 by 16 mV. The loop gain at the hold point was only 19 dB.

## Cause
The off leakage of the parallel pull-ups at fast_hot exceeded the rhigh bleed of about 1.5 uA, so the line was held up by leakage and the loop, which can only pull up, did not conduct at all.

## Fix
The bleed is a long NMOS (w = 1.2 um, l = 10 um, gate at vdd). Its current rises at the fast and hot corners together with the pull-up leakage, and falls at slow_cold, where the loop has the least phase margin.

At w = 0.4 um the pull-up gates still sat at 1.20 V at fast_hot and r1 sagged 26 mV under the sampler load. At w = 1.2 um they sit at 1.15 V and the sag is 16 mV, so the loop still conducts only weakly there.

With the present pair of 48 drivers, whose edge pull-ups stay latched off, the same bleed keeps the idle loop conducting at every corner: the loop bench reads 29 dB of dc gain at fast_hot and 47 to 51 dB elsewhere.
