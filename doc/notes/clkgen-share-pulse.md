# clkgen: share pulse too short to finish sharing

## Symptom
In the first clkgen, shr1 and shr2 peaked at 0.44 to 0.58 V at typ, so the share switch would never have
closed. Once the pulse switched, it lasted 115 ps at typ, and h1 - h0 was still 50 to 54 mV (17% of the
292 mV swing) when evaluation started (channel bench, typ). During the redesign a NOR driving the share
gates directly gave a pulse that peaked at 0.86 V at slow_cold, which left 25% of the swing (receiver
slice testbench, slow_cold).

## Cause
The pulse came from a NOR whose series PMOS could not charge the share gates within the pulse, and the
share switch (0.6/0.13 um on two 42 fF units) needed more than two time constants of that pulse. At
slow_cold the gate reached only 0.86 V, where the switch barely conducts at the midpoint of about 0.12 V.

## Fix
The pulse is a NAND of two taps of a delay chain taken from the NAND that drives trk, followed by an
inverter (0.9/1.8 um), so shr has a full swing at every corner. The pulse runs over three stages, two of
them with L=0.25 um, and the share switch is 3 um wide on two 64 fF units, about four time constants
in 70 ps at slow_cold. The receiver slice testbench prints the residual at the start of evaluation:

| Corner | share_residual_mv | share of the swing |
|---|---|---|
| typ | 0.06 | 0.02% |
| slow_cold | 0.25 | 0.08% |
| slow_hot | 0.0003 | 0.0001% |
| fast_hot | 0.03 | 0.01% |
