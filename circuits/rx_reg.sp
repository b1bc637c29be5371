* Decision registers
.subckt rx_reg q1 q2 clk f1 f2 vdd vss

* Each decision is registered one full period after the edge that sampled it, where its latch has
* held it for about a nanosecond at the slow corners. Sense amplifier 1 samples on the falling
* edge, and the kit has only rising-edge flip-flops, hence the inverter.
* register decision 1 on the falling edge of clk
Xclk1 clk1 clk vdd vss sg13g2_inv_1
Xff1 f1 clk1 q1 vdd vdd vss sg13g2_dfrbpq_1

* register decision 2 on the rising edge
Xff2 f2 clk q2 vdd vdd vss sg13g2_dfrbpq_1

* estimated wire loads
Cwclk1 clk1 vss 2f
Cwf1 f1 vss 3f
Cwf2 f2 vss 3f
.ends rx_reg
