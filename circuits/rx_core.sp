* Receiver core
* The drawn part of the receiver: both samplers, both sense amplifiers with their trim arrays, and the mux.
* The mux has a supply pin of its own so that its switching current stays off the sense amplifiers' supply.
.subckt rx_core rx r1 r0 tap trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel
+ s1 b1_0 b1_1 b1_2 b1_3 s2 b2_0 b2_1 b2_2 b2_3 q1 q2 f1 f2 dout vdd vdd_mux vss

* phase 1: tracks while clk is high
Xs1 rx r1 r0 tap trk1_line trk1_tap trk1 shr1 hd1 h11 h01 vss sampler
Xa1 hd1 h11 h01 ev1 xp1 xn1 q1 vdd vss strongarm
Xt1 xp1 xn1 s1 b1_0 b1_1 b1_2 b1_3 vdd vss trim_caps

* phase 2: tracks while clk is low
Xs2 rx r1 r0 tap trk2_line trk2_tap trk2 shr2 hd2 h12 h02 vss sampler
Xa2 hd2 h12 h02 ev2 xp2 xn2 q2 vdd vss strongarm
Xt2 xp2 xn2 s2 b2_0 b2_1 b2_2 b2_3 vdd vss trim_caps

* output, from the registered decisions
Xm f1 f2 sel dout vdd_mux vss rx_mux
.ends rx_core
