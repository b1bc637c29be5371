# rx_core layout: stubs among the block columns

## Symptom
The first assembly of the redrawn core failed the kit's DRC deck with M3.b (Metal3 space) at two
places and M4.d (Metal4 area) at the top of both supply straps. After the hold-node rework it failed
TM1.b (TopMetal1 space, 1.64 um) between the strap of the lower right hold unit and the top plate of
the lower left one.

## Cause
The Metal3 stub that brings q2 down to the mux sat 0.5 um above the mux, inside the lowest bus of the
trim array, where a trim column lands. The supply stacks of the mux sat on its own rail 0.4 um from its
sel column. The straps ended below the sampler's tie, so their last stack left a Metal4 pad of 0.08 um2.
The h0 landing moved to 9.35 um, which put its 1.64 um strap 0.1 um beyond the edge of its unit and
1.56 um from the next top plate.

## Fix
The mux sits 1.6 um below the trim array and both q stubs turn at 0.5 and 1.0 um above it. The mux rail
is extended by 0.8 um on both sides and stacked there. Each strap runs 0.2 um past its highest rail.
The h0 landing is at 9.45 um, so every strap stays within its unit. The kit's deck then reports no
violation.
