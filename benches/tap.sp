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

* The tap settles over microseconds behind the divider. In its periodic steady state no net charge reaches
* it over a cycle, so its average is the midpoint of the time-averaged references. The second run starts the
* tap where the first run's average missed that midpoint by as much again, which cancels the charge the
* hold nodes exchange with the tap in the first cycles.
.param tapinit=0
.ic v(xlane.xrx.tap)={tapinit}
.option rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(r1) v(r0) v(xlane.xrx.tap)
+ v(xlane.xrx.xcore.hd1) v(xlane.xrx.xcore.h11) v(xlane.xrx.xcore.h01) v(xlane.xrx.shr1) v(xlane.xrx.ev1)
+ v(xlane.xrx.xcore.hd2) v(xlane.xrx.xcore.h12) v(xlane.xrx.xcore.h02) v(xlane.xrx.shr2) v(xlane.xrx.ev2)

* start from the static midpoint, then find the averaged references and the tap's first-cycle step
op
let static = (v(r1) + v(r0))/2
alterparam tapinit = $&static
reset
tran 20p 60n
meas tran r1avg avg v(r1) from=40n to=60n
meas tran r0avg avg v(r0) from=40n to=60n
meas tran tapavg avg v(xlane.xrx.tap) from=40n to=60n
let midpoint = (r1avg + r0avg)/2
let start = midpoint + (midpoint - tapavg)
let midpoint_mv = midpoint*1000
let first_offset_mv = (tapavg - midpoint)*1000
echo "reference_midpoint_mv = $&midpoint_mv"
echo "first_run_offset_mv = $&first_offset_mv"
alterparam tapinit = $&start
reset

* decide from the settled tap once the references have settled again
tran 20p 60n
wrdata tap.txt v(r1) v(r0) v(xlane.xrx.tap)
+ v(xlane.xrx.xcore.hd1) v(xlane.xrx.xcore.h11) v(xlane.xrx.xcore.h01) v(xlane.xrx.shr1) v(xlane.xrx.ev1)
+ v(xlane.xrx.xcore.hd2) v(xlane.xrx.xcore.h12) v(xlane.xrx.xcore.h02) v(xlane.xrx.shr2) v(xlane.xrx.ev2)
echo "tap_done = 1"
.endc
.end
