Channel: one lane and the reference pair at 800 Mb/s
.include $ROOT/circuits/rx_core.sp
.include $ROOT/circuits/rx_reg.sp
.include $ROOT/circuits/refpair.sp
.include $ROOT/benches/busload.inc
.include $ROOT/benches/channel_stimulus.inc

* supplies: one a block of the lane, references with the bus load, bench
Vdrv vdrv 0 {vdd}
Vclk vclk 0 {vdd}
Vcore vcore 0 {vdd}
Vmux vmux 0 {vdd}
Vreg vreg 0 {vdd}
Vref vref 0 {vdd}
Vbench vbench 0 {vdd}

* data and clock through kit buffers
Xbd din din_src vbench 0 sg13g2_buf_4
Xbc clk clk_src vbench 0 sg13g2_buf_8

* trim pins at code 0, normal mode
Vtm tm 0 0
Vcode code 0 0

* The lane is built from its blocks, as in circuits/lane.sp, so that each block has a supply of its own.
Xdrv din near vdrv 0 vtdrv
Xline near rx line
Xclkgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vclk 0 clkgen
Xdiv r1 r0 tap tm trk1_tap trk2_tap vcore 0 trim_div
Xcore rx r1 r0 tap trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel
+ code code code code code code code code code code q1 q2 f1 f2 dout vcore vmux 0 rx_core
Xreg q1 q2 clk f1 f2 vreg 0 rx_reg

* The datapath takes dout on the lane's clk pin and on its inverse, each flip-flop every other bit.
* take dout into the datapath
Cwdout dout 0 5f
Xclk_b clk_b clk vbench 0 sg13g2_inv_1
Xtake_rise taken_rise clk dout vbench vbench 0 sg13g2_dfrbpq_1
Xtake_fall taken_fall clk_b dout vbench vbench 0 sg13g2_dfrbpq_1

* reference pair and the other 63 receivers of the bus
Xref r1 r0 vref 0 refpair
Xbus r1 r0 clk btrk1 btrk2 bshr1 bshr2 vbench 0 busload

* A weak shunt on every node helps the operating point at the slow corner.
.option rshunt=1e10

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(dout) v(rx) v(r1) v(r0) v(clk) v(vref) v(vdrv)
+ i(vdrv) i(vclk) i(vcore) i(vmux) i(vreg) i(vref)
+ v(q1) v(q2) v(xreg.clk1) v(clk_b) v(taken_rise) v(taken_fall)
+ v(xcore.hd1) v(xcore.h11) v(xcore.h01) v(shr1) v(ev1)
+ v(xcore.hd2) v(xcore.h12) v(xcore.h02) v(shr2) v(ev2)
tran 20p 188.75n
wrdata channel.txt v(dout) v(rx) v(r1) v(r0) v(clk) v(vref) v(vdrv) i(vdrv) i(vclk) i(vcore) i(vmux) i(vreg) i(vref)
+ v(q1) v(q2) v(xreg.clk1) v(clk_b) v(taken_rise) v(taken_fall)
+ v(xcore.hd1) v(xcore.h11) v(xcore.h01) v(shr1) v(ev1) v(xcore.hd2) v(xcore.h12) v(xcore.h02) v(shr2) v(ev2)
echo "channel_done = 1"
.endc
.end
