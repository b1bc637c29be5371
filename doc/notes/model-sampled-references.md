# Model: references and data as the receiver samples them

## Symptom
The first model took the references from the pair's operating point and the data line at the instant
its sampler opens. At typ its smallest vd was 130.4 mV against 126.7 mV in the channel on the extracted
core (2.9 %), but at slow_hot it was 103.6 mV against 70.9 mV (46 %). The sampled swing was 278 mV in the
model and 175 mV in the channel.

## Cause
Two effects that a static picture leaves out. First, the 64 receivers' reference hold capacitors, left at
the midpoint by the share switch, take about 0.5 pC from r1 at every sampling edge, and the switch charge
of the bus lands on both reference lines as the banks open. At slow_hot r1 at the receivers swings between
190 and 280 mV within a period, and h1 is held near 198 mV with r1's mean at 237 mV. Second, the data hold
node does not finish tracking. At slow_hot hd was 34 mV below the line when its sampler opened, because it
starts from the previous bit of its half and tracks for about 1.1 ns through a switch with 0.35 V of
overdrive. A DC input in a slice shows neither.

## Fix
The model's references come from a run of the pair with the bus load and one receiver, with the data input
held at the smallest one level: it gives the held vd there and the sampled swing. The data comes from the
driver, line and both data samplers over the whole frame, read as v(hd) where its sampler starts to open.
Kit gates stand in for clkgen in that run (a delay gate with an AND and a NOR), which open the samplers
within 33 ps of clkgen and reconnect them 40 to 100 ps later, because clkgen's 128 devices tripled the
run's time. With the references as sampled and an opening read at 90 % of trk, the model's smallest vd at
the nominal die was 123.9, 151.3, 71.8 and 132.8 mV at typ, slow_cold, slow_hot and fast_hot, against
126.7 mV at typ and 70.9 mV at slow_hot in the channel (agreement runs at those two corners, 2026-12-24).
Read at the middle of trk's fall, the hold node had already taken the switch's own charge and the model
read 99.2 mV at typ.
