Channel: one lane and the reference pair at 800 Mb/s
.include $ROOT/circuits/rx_core.sp
.include $ROOT/circuits/receiver.sp
.include $ROOT/circuits/lane.sp
.include $ROOT/circuits/refpair.sp
.include $ROOT/benches/channel_stimulus.inc

* supplies: lane, references with the bus load, bench
Vlane vlane 0 {vdd}
Vref vref 0 {vdd}
Vbench vbench 0 {vdd}

* data and clock through kit buffers
Xbd din din_src vbench 0 sg13g2_buf_4
Xbc clk clk_src vbench 0 sg13g2_buf_8

* trim pins at code 0, normal mode
Vtm tm 0 0
Vcode code 0 0

* lane under test
Xlane din clk r1 r0 tm code code code code code code code code code code q1 q2 dout vlane 0 lane
Xload dout_load dout vbench 0 sg13g2_buf_1

* reference pair and the other 63 receivers of the bus
Xref r1 r0 vref 0 refpair
Xbusclk clk 0 btrk1 btrk1_line btrk1_tap bshr1 bev1 btrk2 btrk2_line btrk2_tap bshr2 bev2 bsel vbench 0 clkgen
Xbt1 ltrk1 btrk1 vbench 0 sg13g2_buf_8
Xbs1 lshr1 bshr1 vbench 0 sg13g2_buf_8
Xbt2 ltrk2 btrk2 vbench 0 sg13g2_buf_8
Xbs2 lshr2 bshr2 vbench 0 sg13g2_buf_8
Xbus1 r1 r0 ltrk1 lshr1 0 refload
Xbus2 r1 r0 ltrk2 lshr2 0 refload

* A weak shunt on every node helps the operating point at the slow corner.
.option rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(dout) v(xlane.rx) v(r1) v(r0) v(clk) i(vlane) i(vref) v(vlane)
+ v(xlane.xrx.xcore.hd1) v(xlane.xrx.xcore.h11) v(xlane.xrx.xcore.h01) v(xlane.xrx.shr1) v(xlane.xrx.ev1)
+ v(xlane.xrx.xcore.hd2) v(xlane.xrx.xcore.h12) v(xlane.xrx.xcore.h02) v(xlane.xrx.shr2) v(xlane.xrx.ev2)
tran 20p 188.75n
wrdata channel.txt v(dout) v(xlane.rx) v(r1) v(r0) v(clk) i(vlane) i(vref) v(vlane) v(xlane.xrx.xcore.hd1) v(xlane.xrx.xcore.h11) v(xlane.xrx.xcore.h01) v(xlane.xrx.shr1) v(xlane.xrx.ev1) v(xlane.xrx.xcore.hd2) v(xlane.xrx.xcore.h12) v(xlane.xrx.xcore.h02) v(xlane.xrx.shr2) v(xlane.xrx.ev2)
echo "channel_done = 1"
.endc
.end
