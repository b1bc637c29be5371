# Hold capacitor size

## Symptom
With ch1 = 15 fF the drift during evaluation reached 10.4% of the swing at typ. With the lighter sense
amplifier and hold units of 56 fF, a held one of +190 mV was compressed by 17 mV during evaluation, 5.7%
of the swing (receiver slice testbench, typ).

## Cause
When the tail rises, each input device forms a channel whose charge comes partly through its gate from
the floating hold node. The data devices, with their gates higher by vd, form less channel than the
reference devices, so vd shrinks by about the ratio of the channel capacitance (Cox W L, about 4.3 fF for
1.35/0.35 um) to the hold capacitor. The extreme comes about 250 ps into the evaluation.

## Fix
The hold units are 64 fF (6.47 um square), 15 times the channel capacitance of an input device, and hd
is two units. With its overlap and fringe an input gate is 5.3 fF in evaluation (gmid_pmos, L = 0.35 um,
3.9 fF/um at |vgs| = 1.2 V), so each hold node carries 12 times the gate capacitance on it, above the
10 times that the design requires. The switches were widened to 1.35 um to keep the tracking time
constant. The receiver slice testbench gives a drift of 4.76% at typ, 4.85% at slow_cold, 4.92% at
slow_hot and 4.66% at fast_hot.
