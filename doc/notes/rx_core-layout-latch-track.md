# rx_core layout: set track of the latch beside outr

## Symptom
The first drawing of the StrongARM on its frozen sizes matched its schematic, but the extraction of the
block alone put 6.39 fF of wiring on outr against 5.25 fF on outd, and outr coupled 1.70 fF to setd.
An unequal load on the two regeneration nodes is an offset that the trim must remove.

## Cause
The latch sits at the inner end of the device row, beside the mux, so setd crosses the whole row on a
gate track from its buffer at the outer end. That track ran next to the outr gate track for about 7 um.
outd and outr also shared their other neighbour, the evb gate track, over most of their length (1.9 fF
on outd).

## Fix
setd is routed in two parts, one at its buffer and one at the latch, joined by a Metal4 wire over the
block at the height of the latch's gate track, so no long gate track runs beside outd or outr. outd and
outr each have a spare track on one side and short nets on the other. From the top, the gate tracks are:
setd at the latch, q and ev, outd, spare, evb, spare, outr, qb and setr. The core's extraction then gives
4.52 fF on outd and 4.47 fF on outr.
