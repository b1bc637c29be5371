* Receiver
.subckt receiver rx r1 r0 clk tm s1 b1_0 b1_1 b1_2 b1_3 s2 b2_0 b2_1 b2_2 b2_3 q1 q2 dout vdd vss
Xclk clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd vss clkgen
Xdiv r1 r0 tap tm trk1_tap trk2_tap vdd vss trim_div
Xcore rx r1 r0 tap trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel
+ s1 b1_0 b1_1 b1_2 b1_3 s2 b2_0 b2_1 b2_2 b2_3 q1 q2 f1 f2 dout vdd vdd vss rx_core
Xreg q1 q2 clk f1 f2 vdd vss rx_reg
.ends receiver
