# rx_core layout: input dummies loading tail

## Symptom
The channel bench at typ on the first redrawn core gave core_uw = 90.3 uW against 57.2 uW with the
schematic core (`signoff sim signoff/link.toml channel --corner typ`, with and without `--schematic`).
tools/net_loads.py showed 8.2 um2 of junction on tail in the extracted netlist against 2.7 um2 in the
schematic, and 9.0 fF of wiring.

## Cause
The dummies at the ends of the two input rows were drawn as shorted devices on tail, gate and diffusions.
LVS drops a shorted dummy, but the extracted netlist keeps it, so every evaluation charged the four dummy
gates (0.675/0.35 um each) and their diffusions along with tail.

## Fix
Each dummy is tied to vdd, gate and diffusions, by one Metal1 strap on each side of the quad that runs
down to the StrongARM's vdd rail through the free ends of the gate channel. The tail columns, which no longer
reach any dummy, moved in to 1.75 um from the centre. The extraction then gives 1.5 um2 of junction and
6.9 fF of wiring on tail, against 6.3 fF of devices.
