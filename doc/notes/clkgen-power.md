# clkgen: supply power above its share

This failure is not fixed yet.

## Symptom
The first clkgen took 92 uW at typ with testbench loads of 5 to 15 fF, but its real loads are larger: each
of trk and trk_line drives two sampler switches of about 8 fF each. With the samplers, sense amplifiers and
mux as its loads, the present clkgen takes 160 uW at typ in the receiver slice testbench (122 uW at
slow_cold, 125 uW at slow_hot, 210 uW at fast_hot), against 110 uW for samplers and clkgen together.

## Cause
A split of the supply at typ (clkgen testbench, real loads) gave 65 uW for the six switch phases, 32 uW
for the delay chains and share drivers, 20 uW for the ev drivers and reset delays, 7 uW for the late clock
copies and 12 uW for the clock inverter, select and trim-mode inverter. The four switch phases that toggle
in normal mode carry about 84 fF, which alone costs 48 uW. Much of the rest is crossover current in gates
with slow inputs.

## What was tried
Smaller NAND and output devices (0.3 and 0.6 um) saved 10 uW but pushed the sampling edge to 170 ps after
the clock at typ and 260 ps at slow_cold, too late for the data. Driving the delay chains from the
lightly loaded NAND output instead of the switch phase removed one slow edge. Shorter switches (L=0.5 um)
would cut the gate load by a third, but leave only 0.145 V of overdrive for a 0.5 V one at slow_cold.
