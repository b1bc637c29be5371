Receiver slice at 800 Mb/s with a supply for each block
.include $ROOT/benches/rx_slice_stimulus.inc
.param one=0.33 mid=0.15 small=0.005

* supplies: clock generator, sense amplifiers with their trim arrays, mux, registers, divider, bench
Vclkgen vclkgen 0 {vdd}
Vsa vsa 0 {vdd}
Vmux vmux 0 {vdd}
Vreg vreg 0 {vdd}
Vdiv vdiv 0 {vdd}
Vbench vbench 0 {vdd}

* clock through the kit buffer, line and references through the driver's resistance and a line
Xbc clk clk_src vbench 0 sg13g2_buf_8
Rrx rx_src rx_near 30
Xlrx rx_near rx line
Vr1 r1_src 0 {2*mid}
Rr1 r1_src r1_near 30
Xlr1 r1_near r1 line
Vr0 r0_src 0 0
Rr0 r0_src r0_near 30
Xlr0 r0_near r0 line

* trim mode off, codes 0
Vtm tm 0 0
Vcode code 0 0

* receiver as in circuits/receiver.sp and rx_core.sp, one supply per block
Xclk clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vclkgen 0 clkgen
Xdiv r1 r0 tap tm trk1_tap trk2_tap vdiv 0 trim_div
Xs1 rx r1 r0 tap trk1_line trk1_tap trk1 shr1 hd1 h11 h01 0 sampler
Xa1 hd1 h11 h01 ev1 xp1 xn1 q1 vsa 0 strongarm
Xt1 xp1 xn1 code code code code code vsa 0 trim_caps
Xs2 rx r1 r0 tap trk2_line trk2_tap trk2 shr2 hd2 h12 h02 0 sampler
Xa2 hd2 h12 h02 ev2 xp2 xn2 q2 vsa 0 strongarm
Xt2 xp2 xn2 code code code code code vsa 0 trim_caps
Xreg q1 q2 clk f1 f2 vreg 0 rx_reg
Xm f1 f2 sel dout vmux 0 rx_mux

* take dout into the datapath on clk and its inverse
Cwdout dout 0 5f
Xclk_b clk_b clk vbench 0 sg13g2_inv_1
Xtake_rise taken_rise clk dout vbench vbench 0 sg13g2_dfrbpq_1
Xtake_fall taken_fall clk_b dout vbench vbench 0 sg13g2_dfrbpq_1

* A weak shunt on every node helps the operating point of the floating hold nodes.
.option rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vclkgen) v(dout) v(rx) v(clk) v(q1) v(q2) v(sel) i(vclkgen) i(vsa) i(vmux) i(vreg) i(vdiv)
+ v(taken_rise) v(taken_fall)
+ v(hd1) v(h11) v(h01) v(shr1) v(ev1) v(trk1) v(trk1_line) v(xa1.outd) v(xa1.outr)
+ v(hd2) v(h12) v(h02) v(shr2) v(ev2) v(trk2) v(trk2_line) v(xa2.outd) v(xa2.outr)
tran 10p 118.75n
wrdata rx_slice.txt v(vclkgen) v(dout) v(rx) v(clk) v(q1) v(q2) v(sel) i(vclkgen) i(vsa) i(vmux) i(vreg) i(vdiv)
+ v(taken_rise) v(taken_fall) v(hd1) v(h11) v(h01) v(shr1) v(ev1) v(trk1) v(trk1_line) v(xa1.outd) v(xa1.outr) v(hd2) v(h12) v(h02) v(shr2) v(ev2) v(trk2) v(trk2_line) v(xa2.outd) v(xa2.outr)
echo "slice_done = 1"
.endc
.end
