# Output: dout that no clock edge could take

## Symptom
The channel bench read dout at a fixed instant, 2.78 ns after the edge that closed each bit's sampler,
and no clock edge of the lane falls there. At slow_hot dout took each bit 2.40 to 2.55 ns after the source
edge and held it until 3.65 to 3.80 ns, while clk crossed half supply at 2.59 ns. A kit flip-flop on that
edge would have had 42 ps of setup against the 0.19 to 0.21 ns it needs at 1.08 V and 125 C.

## Cause
The mux passed each decision as soon as it was selected, and its select-to-dout path ran through seven
stages (the select inverters, the late copy for break-before-make, the pass gates and the output latch),
1.05 ns at slow_hot on the extracted core against 0.5 ns at fast_hot. dout thus moved about 1.1 to 1.2 ns
after each clk edge at the slow corners, which leaves a datapath flip-flop on the next edge without setup.

## Fix
Each decision is now registered in a kit flip-flop one full period after its own sampling edge, and the
mux selects each register half a period after it was updated. Its inputs are then stable around every
select edge, so the break-before-make chain was dropped and the mux redrawn as two tristate drivers on sel
and sel_b onto the kept hold node. In `signoff sim` runs of the channel bench on the extracted core, dout
moves 0.55 to 0.71 ns after the clk edge at slow_hot, and the datapath flip-flops keep at least 246 ps of
setup (slow_cold) and 238 ps of hold (ff, 1.32 V, -40 C). The registers' setup is the tighter figure at the
slow corners, 285 ps at slow_hot, because the decisions reach q 1.7 to 2.0 ns after their sampling edge
there; the plan had estimated 1.1 ns.
