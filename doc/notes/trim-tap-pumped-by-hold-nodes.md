# Trim: tap away from the sampled midpoint

## Symptom
The production trim saturated at code +15 on both sense amplifiers of every sample at 1.2 V, 27 C, and
left 10 to 33 mV of offset (sign-off run of the first cut). In the first tap redesign, a tap of 100 fF
sampled 12 mV away from the midpoint, and the offset bench trimmed one sense amplifier of sample 1 from
-7.6 mV to +7.6 mV.

## Cause
Three things moved the tap. The data hold nodes did not return to their sampled voltage before they were
reconnected, so each reconnection pumped charge into the tap (strongarm-hold-node-return.md). Each data
switch that opens leaves part of its channel charge on the tap, which sits there between the halves and
moves the tap's average; the divider then pulls the average back to the midpoint, so the tap reads high
whenever a half samples it. And the operating point left the hold nodes of the half that holds at time
zero floating near 0.56 V, so their first reconnection moved the tap by about 90 mV; with a time
constant of about 50 ns the tap was still 8 mV off at the first trim decision.

## Fix
The hold nodes now return (strongarm-hold-node-return.md). trim_div holds the tap with a copy of one data
sampling path (two switches and two hold units) while neither half tracks, gated by a NOR of trk1_tap and
trk2_tap, so a closed path always takes back what the last one left. A tap capacitor of 100 fF keeps the
tap within tens of millivolts at each switch event. The offset bench starts the hold nodes from where
tracking would leave them and runs 250 ns, five time constants, in trim mode before the first decision.
The trim_div testbench compares the held vd of a receiver in trim mode with that of the same receiver
whose line sits at the exact midpoint; see its figures tap_error_mv and tau_ns. The divider draws 0.94 uA
from r1 at typ. The fill path adds the ports trk1_tap and trk2_tap to trim_div.
