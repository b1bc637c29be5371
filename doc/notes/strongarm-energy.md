# Sense amplifier: energy twice its budget

## Symptom
The two sense amplifiers drew 119 uW at typ in the channel bench (about 150 fJ a decision), against a
budget of 60 uW for both. A testbench of one sense amplifier with its sampler and trim array (typ, eight
decisions) gave 161 fJ a decision: 119 fJ in the core, 33 fJ in the ev inverter, 10 fJ in the latch.

## Cause
Each output node carried two input devices of 3.4/0.13 um and the source and drain of two neutralizing
copies, 15 unit devices of the trim array with both junctions on the node, and 2 um reset devices. All of
it swings to the supply in every evaluation, since the output nodes and the tail reach the rail before
the latch decides. A self-timed cut of the tail after the decision saved nothing for the same reason.

## Fix
The input devices are 1.35/0.35 um, which keeps their area for matching while the length mismatch no
longer dominates. The copies are gone: their channel charge added to the evaluation drift about as much
as it cancelled the overlap kick, and without them the hold capacitors could stay at 15 times the input
channel capacitance. The trim units have their gates on the output node (trim_caps-unit-capacitor.md).
The resets are 0.3 to 1.0 um, just strong enough for the hold nodes to return before the samplers close.
The receiver slice testbench (PRBS7 at 800 Mb/s, own supply) gives for both sense amplifiers with their
trim arrays:

| Corner | sa_uw |
|---|---|
| typ | 56.8 |
| slow_cold | 43.2 |
| slow_hot | 44.1 |
| fast_hot | 74.7 |

The price is offset: the untrimmed sigma is about 6.5 mV against the 5 mV budget. The variants tried
on one sense amplifier (24 or 30 mismatch samples, typ; energy and slow_cold speed from the same
testbench) were:

| Inputs | Copies | Tail | Latch PMOS / NMOS | Sigma (mV) | Energy (fJ) | 5 mV at slow_cold |
|---|---|---|---|---|---|---|
| 3.4/0.13 | yes | 2.0 | 2.0/0.13, 1.0/0.35 | 5.9 | 154 | 840 ps |
| 2.0/0.25 | yes | 1.5 | 1.5/0.25, 0.6/0.25 | 6.5 | 113 | too slow |
| 2.0/0.25 | yes | 0.6 | 1.5/0.25, 0.6/0.25 | 4.9 | 99 | never |
| 1.35/0.35 | no | 0.35 | 1.0/0.25, 0.6/0.35 | 5.4 | 62 | never |
| 1.35/0.35 | no | 1.2 | 1.0/0.13, 0.6/0.35 | 6.5 | 70 | 810 ps |
| 1.8/0.35 | no | 1.2 | 1.0/0.13, 0.6/0.35 | 6.2 | 78 | 830 ps |

A weak tail raises the gain ahead of the latch and lowers the offset, but the latch then fails to
resolve 5 mV within the window at slow_cold. With strong inversion at the inputs, the cross-coupled
PMOS pair is referred to the input with a gain near one and contributes as much as the input pair.
