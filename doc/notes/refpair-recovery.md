# One reference too slow against the sampler load

## Symptom
With one driver on the r1 line, the hold capacitors of 64 receivers (about 0.4 pC per bit) pulled r1 down by 80 to 90 mV at every reconnection, and r1 was still 25 mV low at the sampling edge.

## Cause
The dip needs a large pull-up current, but a single driver responds through its holding loop, which is slow in its linear region. Adding drivers in parallel speeds the recovery but divides the series resistor that gives the anticipation, so the recovery overshoots and the pull-up-only loop ratchets r1 upward. A decoupling capacitor at the far end lowers the dip but must be recharged through the line and the series resistors, which is too slow.

## Fix
The one reference uses vtdrv instances in parallel and a cap_cmim decoupling capacitor at the near end of the line (now 48 drivers and 60 pF, see refpair-sag-and-margin.md). The capacitor supplies the charge of each reconnection through the line within a few hundred picoseconds, and the keepers recharge it between bits. The keepers drive the line directly, not through the series resistor, so their current does not shift the level that the sensors see.

After a reconnection, r1 at the far end recovers with a time constant of about 300 ps, set by the line (28 Ohm) and the receivers' reference switches (about 80 Ohm for 63 of them) against their 2.6 pF. This, not the drivers, limits what remains at the next sampling edge. The zero reference has eight drivers, whose pull-downs return r0 with the same time constant.

The six plates cost about 40000 um2 and the 48 drivers add about 14 pF of output capacitance, both shared by the 64 lanes of a bus.
