# One reference too slow against the sampler load

## Symptom
With one driver on the r1 line, the hold capacitors of 64 receivers (about 144 fC per bit) pulled r1 down by 80 to 90 mV at every reconnection, and r1 was still 25 mV low at the sampling edge.

## Cause
The dip needs a large pull-up current, but a single driver responds through its holding loop, which is slow in its linear region. Adding drivers in parallel speeds the recovery but divides the series resistor that gives the anticipation, so the recovery overshoots and the pull-up-only loop ratchets r1 upward. A decoupling capacitor at the far end lowers the dip but must be recharged through the line and the series resistors, which is too slow.

## Fix
The one reference uses four vtdrv instances in parallel and a 10 pF cap_cmim at the near end of the line. The capacitor supplies the sampler charge through the line within tens of picoseconds, and the drivers recharge it through their series resistors. Without the capacitor the holding loop has negative phase margin, because the line alone is too small a load for the loop gain.

The capacitor costs about 6700 um2, which the 64 lanes of a bus share.
