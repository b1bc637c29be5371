# clkgen: supply power above its share

## Symptom
A clkgen that drew every edge from full-size gates took 122 uW at typ, and 139 uW at fast_hot, against 110 uW for the samplers and clkgen together.

## Cause
The testbench loads alone (81 fF switched once per cycle) cost 47 uW at typ. A split of the supply by gate showed the rest in the gate and junction capacitance of wide NOR stacks, a three-gate path from shr to ev, and two delay chains of six inverters. Slow edges on ev also draw crossover current in every gate that ev feeds.

## Fix
The NOR pull-downs were sized only as strong as the edge each one starts needs, the chains were cut to three minimum inverters, and ev comes from a NAND and one skewed inverter. The static tm device at the top of the trk_line and trk_tap stacks is wide, since its gate never switches. clkgen now takes 92 uW at typ and 115 uW at fast_hot with the testbench loads.
