# Channel bench: no operating point at slow_cold

## Symptom
The channel bench stopped at slow_cold with "Transient op failed, timestep too small" after gmin and
source stepping had both failed, so the corner gave no figures.

## Cause
The hold nodes of the samplers that are open at time zero, and the latches of the sense amplifiers, have no
DC path, and at slow_cold the solver did not find a consistent point for them.

## Fix
The deck sets `.option rshunt=1e12`, a 1 TOhm shunt from every node to ground. It leaks under 0.5 pA from
a 0.4 V hold node, which moves a 42 fF capacitor by less than 0.02 mV in a cycle, and the operating point
now converges at every corner. The offset bench uses the same option.
