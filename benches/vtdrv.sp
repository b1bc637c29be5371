* vtdrv block testbench
.include $ROOT/benches/channel_stimulus.inc

* supplies
Vbench vbench 0 {vdd}
Vdriver vdriver 0 {vdd}
Vstatic vstatic 0 {vdd}

* data through a kit buffer
Xbuffer in din_src vbench 0 sg13g2_buf_4

* Bank 1 tracks while clk is high and bank 2 while it is low. Each bank opens one gate after its clk
* edge and closes a delay gate later, so the other bank has always opened before one reconnects.
* sampler phases
Xclk clk clk_src vbench 0 sg13g2_buf_4
Xlate late clk vbench 0 sg13g2_dlygate4sd1_1
Xphase1 trk1 clk late vbench 0 sg13g2_and2_2
Xphase2 trk2 clk late vbench 0 sg13g2_nor2_2

* driver under test with its line
Xdriver in out vdriver 0 vtdrv
Vsense out near 0
Xline near far line

* receiver data samplers at the far end: two switches onto 128 fF in each bank
XMA1 far trk1 hold1 0 sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMA2 far trk1 hold1 0 sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XCA1 hold1 0 cap_cmim w=6.47u l=6.47u
XCA2 hold1 0 cap_cmim w=6.47u l=6.47u
XMB1 far trk2 hold2 0 sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMB2 far trk2 hold2 0 sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XCB1 hold2 0 cap_cmim w=6.47u l=6.47u
XCB2 hold2 0 cap_cmim w=6.47u l=6.47u

* static copy with its input tied high and a bank tracking, for the one level that the keeper holds
Xstatic vstatic sout vstatic 0 vtdrv
Xsline sout sfar line
XMS sfar vbench shold 0 sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XCS1 shold 0 cap_cmim w=6.47u l=6.47u
XCS2 shold 0 cap_cmim w=6.47u l=6.47u
XRbleed sfar 0 0 rhigh w=0.5e-6 l=200e-6

.control
set num_threads=1
save v(vbench) v(in) v(far) v(sfar) v(din_src) v(clk_src) v(trk1) v(trk2) i(vdriver) i(vstatic) i(vsense)
tran 5p 188.75n

* bank timing against the clk source
meas tran supply find v(vbench) at=1n
let half = supply/2
meas tran delay1 trig v(clk_src) val=half fall=1 td=2n targ v(trk1) val=half fall=1 td=2n
meas tran delay2 trig v(clk_src) val=half rise=1 td=2n targ v(trk2) val=half fall=1 td=2n

* line level where each one of the frame is sampled: bit n leaves 100 ps after clk edge n + 1
* and is held when the bank that tracks it opens at edge n + 2
let index = 16
let low = 10
let high = -10
let total = 0
let count = 0
while index < 144
  let launch = (index + 1)*1.25n + 0.7n
  meas tran bit find v(din_src) at=$&launch
  if bit > half
    let edge = index + 2
    let when = edge*1.25n + delay2
    if edge - 2*floor(edge/2) > 0.5
      let when = edge*1.25n + delay1
    end
    meas tran level find v(far) at=$&when
    let total = total + level
    let count = count + 1
    let low = min(low, level)
    let high = max(high, level)
  end
  let index = index + 1
end
let mean = total/count

* rise to 90 % on the first one after zeros, fall below 5 % after ones
let near_one = 0.9*mean
let near_zero = 0.05*mean
meas tran rise1 trig v(in) val=half rise=1 td=37.4n targ v(far) val=near_one rise=1 td=37.4n
meas tran rise2 trig v(in) val=half rise=1 td=52.4n targ v(far) val=near_one rise=1 td=52.4n
meas tran rise3 trig v(in) val=half rise=1 td=72.4n targ v(far) val=near_one rise=1 td=72.4n
meas tran fall1 trig v(in) val=half fall=1 td=29.9n targ v(far) val=near_zero fall=1 td=29.9n
meas tran fall2 trig v(in) val=half fall=1 td=47.4n targ v(far) val=near_zero fall=1 td=47.4n
meas tran fall3 trig v(in) val=half fall=1 td=141.1n targ v(far) val=near_zero fall=1 td=141.1n
meas tran peak max v(far) from=20n to=185n

* holding current late in the run of 32 ones, and the static copy
meas tran hold_current avg i(vdriver) from=135n to=140n
meas tran static_level avg v(sfar) from=180n to=188n

* power over the 64 PRBS7 bits
let charging = (i(vsense) + abs(i(vsense)))/2
meas tran qsupply integ i(vdriver) from=21.35n to=101.35n
meas tran qline integ charging from=21.35n to=101.35n

let one_mean_mv = mean*1000
let one_spread_mv = (high - low)*1000
let one_low_mv = low*1000
let one_high_mv = high*1000
let one_deviation_pct = max(high - mean, mean - low)/mean*100
let static_one_mv = static_level*1000
let overshoot_mv = (peak - mean)*1000
let rise_ns = max(rise1, max(rise2, rise3))*1e9
let fall_ns = max(fall1, max(fall2, fall3))*1e9
let hold_ua = -hold_current*1e6
let power_uw = -qsupply*supply/80n*1e6
let line_uw = qline*supply/80n*1e6
let driver_uw = power_uw - line_uw
echo one_mean_mv = $&one_mean_mv
echo one_spread_mv = $&one_spread_mv
echo one_low_mv = $&one_low_mv
echo one_high_mv = $&one_high_mv
echo one_deviation_pct = $&one_deviation_pct
echo static_one_mv = $&static_one_mv
echo overshoot_mv = $&overshoot_mv
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo hold_ua = $&hold_ua
echo power_uw = $&power_uw
echo line_uw = $&line_uw
echo driver_uw = $&driver_uw
.endc
.end
