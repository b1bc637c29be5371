# Sense-amplifier noise above its budget at fast_hot

## Symptom
The noise estimate gave sigma = 2.35 mV at fast_hot against the budget of 1.5 mV, and 1.49 mV at typ, just
inside it (noise command bench, nominal die, one level 0.30 V). The input pair gives 2.34 mV of it at
fast_hot. The sampled kT/C gives 0.20 mV on hd and on the shared midpoint.

## Cause
The pair's input-referred noise falls with the time for which it integrates before the latch takes over.
At fast_hot the pair drives 101 uA into an output node of 6.1 fF, which reaches the cross-coupled PMOS
threshold (0.43 V) after 26 ps, so the noise bandwidth is 19 GHz against 10 GHz at typ. The input density
(16.7 nV/sqrt(Hz)) is close to that at typ. The estimate counts only the integration up to that threshold,
so it is the upper end. An impulse-sensitivity run at fast_hot (note "Noise estimate of sampler and sense
amplifier") gave an effective integration time of 49 ps and a white pair noise of 1.69 mV, which with the
kT/C and flicker parts is about 1.74 mV, still above the budget.

## Fix
Not fixed. The eye margin takes seven sigma, 16 mV at fast_hot from this estimate, against the smallest
vd of 142 mV there. A slower integration at the fast corners (more capacitance on xp and xn, or less tail
current) would lower the noise at a cost in evaluation time and energy. No circuit was changed.
