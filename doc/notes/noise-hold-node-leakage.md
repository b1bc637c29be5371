# Noise estimate: hold-node corner found in the leakage noise

## Symptom
The first noise estimate at fast_hot gave 0.09 uV of kT/C on hd, an effective hold capacitance of 7e8 fF,
while the other corners gave 139 to 152 fF (noise command bench).

## Cause
The estimate took the density at the start of the sweep (1 Hz) as the hold node's thermal level and
integrated up to 100 times the frequency where the power density had halved. At 105 C leakage adds flicker
noise to hd below about 1 kHz (12 nV/sqrt(Hz) at 1 Hz against a thermal level of 5.1 nV/sqrt(Hz)), so
the power had halved within the first decade and the integral stopped at a few kilohertz.

## Fix
The thermal level is read at 1 MHz, and the corner is searched above that. hd gives 0.203 mV (126 fF) at
fast_hot. A test feeds the integral a one-pole spectrum with added low-frequency noise.
