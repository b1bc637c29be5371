Baseline: full-swing kit buffer and flip-flops on the same line and pattern
.include $ROOT/benches/channel_stimulus.inc

* supplies: driver with the line, receiving flip-flops, bench
Vdrv vdrv 0 {vdd}
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}

* data and clock through kit buffers
Xbd din din_src vbench 0 sg13g2_buf_4
Xbc clk clk_src vbench 0 sg13g2_buf_8

* full-swing driver and the 5 mm line
Xdrv near din vdrv 0 sg13g2_buf_8
Xline near rx line

* One flip-flop takes the bits closed at rising clk edges and one those at falling edges, as the
* two halves of the receiver do.
Xclkb clkb clk vrx 0 sg13g2_inv_1
Xrise q_rise q_rise_n clk rx vrx vrx 0 sg13g2_dfrbp_1
Xfall q_fall q_fall_n clkb rx vrx vrx 0 sg13g2_dfrbp_1
Cq_rise q_rise 0 3f
Cq_fall q_fall 0 3f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(q_rise) v(q_fall) v(rx) v(vdrv) i(vdrv) i(vrx)
tran 20p 188.75n
wrdata baseline.txt v(q_rise) v(q_fall) v(rx) v(vdrv) i(vdrv) i(vrx)
echo "baseline_done = 1"
.endc
.end
