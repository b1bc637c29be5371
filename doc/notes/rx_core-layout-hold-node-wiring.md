# rx_core layout: hold-node wiring under the lower capacitor row

## Symptom
The first assembly of the redrawn core matched its schematic and passed the kit's DRC deck, but the
extraction put 15.0 fF of wiring on hd1, 9.0 fF on h11 and 9.3 fF on h01 (tools/net_loads.py on
build/extracted/rx_core.spice), against a target of 5 fF. Of that, hd1 coupled 4.4 fF to h01 and
3.9 fF to h11.

## Cause
The switches sit between the two rows of hold units, and the three hold nodes ran down to the sense
amplifier on Metal3 columns 0.5 um apart, about 12 um each, under the lower row. The inputs (rx, tap,
r1, r0) had their tracks between the hold tracks and that row, so the columns crossed them and grew by
1.7 um. The landings of the units sat near their centres, so the hd track spanned 7.4 um.

Part of the load belongs to the hold units themselves. A single 6.47 um cap_cmim with its strap and
landing, extracted alone, carries 0.63 fF from its top plate to its bottom plate and 1.13 fF to the
substrate beside the device, so hd (two units) carries about 3.5 fF and h1 and h0 about 1.8 fF each
before any wire is drawn.

## Fix
Only the hold tracks run below the switches now, and the inputs share the tracks above them with the
phases, a spare track apart. The columns to the sense amplifier are a track (1 um) apart, the landings sit at
the inner corners of the units, and the share switch and its dummy are drawn as two fingers of 1.5 um,
which lowers the switch row. The extraction then gave 11.4 fF on hd1, 7.2 fF on h11 and 7.1 fF on h01,
including the units' own 3.5 and 1.8 fF. The columns under the lower row still cost about 1 fF each
(measured by ending them above the row), which only a floorplan with the switches below both rows of
units would save.
