# rx_core layout: off-grid trim gate and small Metal1 pieces

## Symptom
The first device proof (one NMOS, one PMOS, a narrow NMOS pair at the trim unit size and one cap_cmim) failed
the kit's DRC deck with CntB.a1, CntB.d, CntB.h1 and Cnt.d at the narrow pair's gate contacts, and with M1.d
(minimum Metal1 area, 0.09 um2) on its source and drain straps. LVS matched.

## Cause
The trim unit has l = 0.243 um, which is not on the 5 nm grid, and the script drew the gate contact centred
on the gate. Snapping both edges of a centred 0.16 um contact made it 0.165 um wide, which the deck reads as
a contact bar. The straps over the 0.30 um contact pads of a 0.15 um wide device are only 0.26 um long.

## Fix
The unit gate is drawn 0.245 um long, 0.8% longer than the schematic, which LVS accepts within its 1%.
Contacts and vias are placed from a snapped lower left corner at their exact size, and a strap over a narrow
device is at least 0.43 um long, drawn away from its gate contacts. The proof and every block now pass the
deck. The schematic can take l = 0.245u for the unit so that the extraction and the schematic agree exactly.
