Trim tap against the sampled midpoint, lane in trim mode with the reference pair and bus load
.include $ROOT/circuits/rx_core.sp
.include $ROOT/circuits/receiver.sp
.include $ROOT/circuits/lane.sp
.include $ROOT/circuits/refpair.sp
.include $ROOT/benches/busload.inc

* supplies
Vlane vlane 0 {vdd}
Vref vref 0 {vdd}
Vbench vbench 0 {vdd}

* 400 MHz clock and a quiet data input through kit buffers
Vclk_src clk_src 0 pulse(0 {vdd} 0.475n 50p 50p 1.2n 2.5n)
Xbc clk clk_src vbench 0 sg13g2_buf_8
Xbd din 0 vbench 0 sg13g2_buf_4

* trim mode, code 0
Vtm tm_src 0 {vdd}
Xbt tm tm_src vbench 0 sg13g2_buf_1
Vcode code 0 0

* lane under test
Xlane din clk r1 r0 tm code code code code code code code code code code q1 q2 dout vlane 0 lane

* reference pair and the other 63 receivers of the bus
Xref r1 r0 vref 0 refpair
Xbus r1 r0 clk btrk1 btrk2 bshr1 bshr2 vbench 0 busload
.option rshunt=1e10

* The tap starts from the idle references of the operating point and settles with the divider's
* time constant, 30 to 80 ns here at the corners and up to about 220 ns at the crossings (trim_div
* testbench). tap_post.py fits that approach from 60 ns on and needs two time constants of it.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(r1) v(r0) v(xlane.xrx.tap) v(xlane.xrx.trk1) v(xlane.xrx.trk2) v(xlane.xrx.trk1_tap) v(xlane.xrx.trk2_tap) v(xlane.xrx.shr1) v(xlane.xrx.shr2) v(xlane.xrx.ev1) v(xlane.xrx.ev2) v(xlane.xrx.xcore.hd1) v(xlane.xrx.xcore.h11) v(xlane.xrx.xcore.h01) v(xlane.xrx.xcore.hd2) v(xlane.xrx.xcore.h12) v(xlane.xrx.xcore.h02)
tran 20p 600n
wrdata tap.txt v(r1) v(r0) v(xlane.xrx.tap) v(xlane.xrx.trk1) v(xlane.xrx.trk2) v(xlane.xrx.trk1_tap) v(xlane.xrx.trk2_tap) v(xlane.xrx.shr1) v(xlane.xrx.shr2) v(xlane.xrx.ev1) v(xlane.xrx.ev2) v(xlane.xrx.xcore.hd1) v(xlane.xrx.xcore.h11) v(xlane.xrx.xcore.h01) v(xlane.xrx.xcore.hd2) v(xlane.xrx.xcore.h12) v(xlane.xrx.xcore.h02)
echo "tap_done = 1"
.endc
.end
