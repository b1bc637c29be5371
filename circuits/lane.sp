* One lane of the link
.subckt lane din clk r1 r0 tm s1 b1_0 b1_1 b1_2 b1_3 s2 b2_0 b2_1 b2_2 b2_3 q1 q2 dout vdd vss
Xdrv din near vdd vss vtdrv
Xline near rx line
Xrx rx r1 r0 clk tm s1 b1_0 b1_1 b1_2 b1_3 s2 b2_0 b2_1 b2_2 b2_3 q1 q2 dout vdd vss receiver
.ends lane
