# rx_core layout: hold node beside a switching track

## Symptom
The first drawn core held its differential worse than the schematic. The `core` testbench on the extracted
core gave drift_pct of 8.56% at typ, 10.14% at slow_cold, 8.57% at slow_hot and 7.99% at fast_hot
(limit 10%), against 5.90% at typ with the schematic in the same testbench. The drift was one-sided: vd
rose during evaluation in every cycle.

## Cause
The extraction put 3.93 fF between hd1 and xn1, against 0.16 fF between h11 or h01 and xn1. In the
StrongARM the dummy gates of the kickback rows were wired to xn on a Metal2 gate track that ran beside the
hd gate track for about 12 um, so xn pulled hd up as it rose in evaluation. In the channel between sampler
and StrongARM hd also ran beside shr (1.57 fF), and in the sampler beside rx (1.10 fF), which carries the
next bit during evaluation.

## Fix
Every dummy gate is now tied to its own diffusions on Metal1 beside the row, so no gate track carries xn or
tail. hd runs between h1 and h0 on every track set (sampler, StrongARM, channel), with a spare track between
h0 and the next switching net, and the xn column sits 1.4 um from the hd column. The `core` testbench on the
extracted core then gave:

| Corner | drift_pct (extracted) |
|---|---|
| typ | 3.60 |
| slow_cold | 2.93 |
| slow_hot | 2.02 |
| fast_hot | 4.70 |
