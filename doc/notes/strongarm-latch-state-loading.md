# Latch state on the regeneration nodes

## Symptom
With a NOR latch driven directly by the sense-amplifier outputs, the trim steps were +1.69 mV and -1.54 mV for the two signs of code 1.

## Cause
The input capacitance of each NOR gate depends on the state of the latch, so the two regeneration nodes were loaded unequally by the previous decision.

## Fix
Each output drives an inverter, and a NAND latch follows the inverters. The two signs now agree within 0.3 mV at every code.
