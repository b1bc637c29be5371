# Hold capacitor size

## Symptom
With ch1 = 15 fF the drift during evaluation reached 10.4% of the swing at typ, and the input devices (2.0 fF each at most, in triode at the end of evaluation) did not meet the rule that each hold capacitor is at least 10 times the gate capacitance on its node.

## Cause
The offset sigma requires input devices of about 3.4 um by 0.13 um. Their gate capacitance, together with the neutralizing copies, reaches 4.05 fF per device at fast_hot.

## Fix
ch1 = ch0 = 42 fF and chd = 84 fF (two 42 fF units), which gives a ratio of 10.4. The switches were widened to 1.25 um to keep the settling of a 0.5 V one at slow_cold. Smaller input devices would allow smaller capacitors but raise the offset sigma above 6 mV.
