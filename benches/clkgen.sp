* clkgen testbench

* supplies, the clock generator on its own
Vdd vdd 0 {vdd}
.option rshunt=1e10
Vgen vgen 0 {vdd}

* 400 MHz clock with 50 ps edges, through the bench buffer
Vclk clk_src 0 PWL(0 0 0.475n 0 0.525n {vdd} 1.725n {vdd} 1.775n 0 2.975n 0) r=0.475n
Xclkbuf clk clk_src vdd 0 sg13g2_buf_8

* trim mode from 15 ns on
Vtm tm_src 0 PWL(0 0 14.975n 0 15.025n {vdd})
Xtmbuf tm tm_src vdd 0 sg13g2_buf_1

Xgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vgen 0 clkgen

* next stages: both samplers, sense amplifiers and the mux, with the line and references at rest
Vrx rx_src 0 0.15
Rrx rx_src rx 30
Vr1 r1_src 0 0.3
Rr1 r1_src r1 30
Vr0 r0_src 0 0
Rr0 r0_src r0 30
Vcode code 0 0
Xs1 rx r1 r0 tap trk1_line trk1_tap trk1 shr1 hd1 h11 h01 0 sampler
Xa1 hd1 h11 h01 ev1 xp1 xn1 q1 vdd 0 strongarm
Xt1 xp1 xn1 code code code code code vdd 0 trim_caps
Xs2 rx r1 r0 tap trk2_line trk2_tap trk2 shr2 hd2 h12 h02 0 sampler
Xa2 hd2 h12 h02 ev2 xp2 xn2 q2 vdd 0 strongarm
Xt2 xp2 xn2 code code code code code vdd 0 trim_caps
Xdiv r1 r0 tap tm trk1_tap trk2_tap vdd 0 trim_div
Xm q1 q2 sel dout vdd 0 rx_mux

.save v(vdd) v(clk) v(sel) i(Vgen)
.save v(trk1) v(trk1_line) v(trk1_tap) v(shr1) v(ev1)
.save v(trk2) v(trk2_line) v(trk2_tap) v(shr2) v(ev2)

.control
set num_threads=1
tran 5p 24n
let vsup = v(vdd)[0]
let half = vsup/2

* measure sel against both clk edges
meas tran clk_up when v(clk)=$&half rise=1 td=5.2n
meas tran sel_up when v(sel)=$&half rise=1 td=$&clk_up
meas tran clk_down when v(clk)=$&half fall=1 td=5.2n
meas tran sel_down when v(sel)=$&half fall=1 td=$&clk_down
let sel_rise_ps = (sel_up - clk_up)*1e12
let sel_fall_ps = (sel_down - clk_down)*1e12
echo "sel_rise_ps = $&sel_rise_ps"
echo "sel_fall_ps = $&sel_fall_ps"

* measure sense amplifier 1 with tm low, opening at the falling clk edge
meas tran open_line1 when v(clk)=$&half fall=1 td=6.45n
meas tran close_line1 when v(clk)=$&half rise=1 td=$&open_line1
meas tran trk_down1 when v(trk1)=$&half fall=1 td=6.45n
meas tran line_down1 when v(trk1_line)=$&half fall=1 td=6.45n
meas tran shr_up1 when v(shr1)=$&half rise=1 td=$&open_line1
meas tran shr_down1 when v(shr1)=$&half fall=1 td=$&open_line1
meas tran ev_up1 when v(ev1)=$&half rise=1 td=$&open_line1
meas tran ev_down1 when v(ev1)=$&half fall=1 td=$&close_line1
meas tran trk_up1 when v(trk1)=$&half rise=1 td=$&close_line1
meas tran line_up1 when v(trk1_line)=$&half rise=1 td=$&close_line1
meas tran line_next1 when v(trk1_line)=$&half fall=1 td=$&line_up1
meas tran tap_idle1 max v(trk1_tap) from=6.45n to=$&close_line1

* measure the tap switch 1 with tm high
meas tran open_tap1 when v(clk)=$&half fall=1 td=21.45n
meas tran close_tap1 when v(clk)=$&half rise=1 td=$&open_tap1
meas tran tap_down1 when v(trk1_tap)=$&half fall=1 td=21.45n
meas tran tap_up1 when v(trk1_tap)=$&half rise=1 td=$&close_tap1
meas tran line_idle1 max v(trk1_line) from=21.45n to=$&close_tap1

* refer each step to the clk edge that starts it
let trk1_fall_ps = (trk_down1 - open_line1)*1e12
echo "trk1_fall_ps = $&trk1_fall_ps"
let trk1_line_fall_ps = (line_down1 - open_line1)*1e12
echo "trk1_line_fall_ps = $&trk1_line_fall_ps"
let trk1_tap_fall_ps = (tap_down1 - open_tap1)*1e12
echo "trk1_tap_fall_ps = $&trk1_tap_fall_ps"
let shr1_rise_ps = (shr_up1 - open_line1)*1e12
echo "shr1_rise_ps = $&shr1_rise_ps"
let shr1_fall_ps = (shr_down1 - open_line1)*1e12
echo "shr1_fall_ps = $&shr1_fall_ps"
let ev1_rise_ps = (ev_up1 - open_line1)*1e12
echo "ev1_rise_ps = $&ev1_rise_ps"
let ev1_fall_ps = (ev_down1 - close_line1)*1e12
echo "ev1_fall_ps = $&ev1_fall_ps"
let trk1_rise_ps = (trk_up1 - close_line1)*1e12
echo "trk1_rise_ps = $&trk1_rise_ps"
let trk1_line_rise_ps = (line_up1 - close_line1)*1e12
echo "trk1_line_rise_ps = $&trk1_line_rise_ps"
let trk1_tap_rise_ps = (tap_up1 - close_tap1)*1e12
echo "trk1_tap_rise_ps = $&trk1_tap_rise_ps"
let ev1_ns = (ev_down1 - ev_up1)*1e9
echo "ev1_ns = $&ev1_ns"
let track1_ns = (line_next1 - line_up1)*1e9
echo "track1_ns = $&track1_ns"

* take each gap from the last switch to open and the first to close
let opened1 = trk1_fall_ps
if trk1_line_fall_ps > opened1
  let opened1 = trk1_line_fall_ps
end
if trk1_tap_fall_ps > opened1
  let opened1 = trk1_tap_fall_ps
end
let closed1 = trk1_rise_ps
if trk1_line_rise_ps < closed1
  let closed1 = trk1_line_rise_ps
end
if trk1_tap_rise_ps < closed1
  let closed1 = trk1_tap_rise_ps
end
let gaps1 = vector(4)
let gaps1[0] = shr1_rise_ps - opened1
let gaps1[1] = shr1_fall_ps - shr1_rise_ps
let gaps1[2] = ev1_rise_ps - shr1_fall_ps
let gaps1[3] = closed1 - ev1_fall_ps
let min_gap1_ps = vecmin(gaps1)
echo "min_gap1_ps = $&min_gap1_ps"

* check that the unused switch of the pair stays off
let idle1_mv = tap_idle1*1e3
if line_idle1 > tap_idle1
  let idle1_mv = line_idle1*1e3
end
echo "idle1_mv = $&idle1_mv"

* measure sense amplifier 2 with tm low, opening at the riseing clk edge
meas tran open_line2 when v(clk)=$&half rise=1 td=5.2n
meas tran close_line2 when v(clk)=$&half fall=1 td=$&open_line2
meas tran trk_down2 when v(trk2)=$&half fall=1 td=5.2n
meas tran line_down2 when v(trk2_line)=$&half fall=1 td=5.2n
meas tran shr_up2 when v(shr2)=$&half rise=1 td=$&open_line2
meas tran shr_down2 when v(shr2)=$&half fall=1 td=$&open_line2
meas tran ev_up2 when v(ev2)=$&half rise=1 td=$&open_line2
meas tran ev_down2 when v(ev2)=$&half fall=1 td=$&close_line2
meas tran trk_up2 when v(trk2)=$&half rise=1 td=$&close_line2
meas tran line_up2 when v(trk2_line)=$&half rise=1 td=$&close_line2
meas tran line_next2 when v(trk2_line)=$&half fall=1 td=$&line_up2
meas tran tap_idle2 max v(trk2_tap) from=5.2n to=$&close_line2

* measure the tap switch 2 with tm high
meas tran open_tap2 when v(clk)=$&half rise=1 td=20.2n
meas tran close_tap2 when v(clk)=$&half fall=1 td=$&open_tap2
meas tran tap_down2 when v(trk2_tap)=$&half fall=1 td=20.2n
meas tran tap_up2 when v(trk2_tap)=$&half rise=1 td=$&close_tap2
meas tran line_idle2 max v(trk2_line) from=20.2n to=$&close_tap2

* refer each step to the clk edge that starts it
let trk2_fall_ps = (trk_down2 - open_line2)*1e12
echo "trk2_fall_ps = $&trk2_fall_ps"
let trk2_line_fall_ps = (line_down2 - open_line2)*1e12
echo "trk2_line_fall_ps = $&trk2_line_fall_ps"
let trk2_tap_fall_ps = (tap_down2 - open_tap2)*1e12
echo "trk2_tap_fall_ps = $&trk2_tap_fall_ps"
let shr2_rise_ps = (shr_up2 - open_line2)*1e12
echo "shr2_rise_ps = $&shr2_rise_ps"
let shr2_fall_ps = (shr_down2 - open_line2)*1e12
echo "shr2_fall_ps = $&shr2_fall_ps"
let ev2_rise_ps = (ev_up2 - open_line2)*1e12
echo "ev2_rise_ps = $&ev2_rise_ps"
let ev2_fall_ps = (ev_down2 - close_line2)*1e12
echo "ev2_fall_ps = $&ev2_fall_ps"
let trk2_rise_ps = (trk_up2 - close_line2)*1e12
echo "trk2_rise_ps = $&trk2_rise_ps"
let trk2_line_rise_ps = (line_up2 - close_line2)*1e12
echo "trk2_line_rise_ps = $&trk2_line_rise_ps"
let trk2_tap_rise_ps = (tap_up2 - close_tap2)*1e12
echo "trk2_tap_rise_ps = $&trk2_tap_rise_ps"
let ev2_ns = (ev_down2 - ev_up2)*1e9
echo "ev2_ns = $&ev2_ns"
let track2_ns = (line_next2 - line_up2)*1e9
echo "track2_ns = $&track2_ns"

* take each gap from the last switch to open and the first to close
let opened2 = trk2_fall_ps
if trk2_line_fall_ps > opened2
  let opened2 = trk2_line_fall_ps
end
if trk2_tap_fall_ps > opened2
  let opened2 = trk2_tap_fall_ps
end
let closed2 = trk2_rise_ps
if trk2_line_rise_ps < closed2
  let closed2 = trk2_line_rise_ps
end
if trk2_tap_rise_ps < closed2
  let closed2 = trk2_tap_rise_ps
end
let gaps2 = vector(4)
let gaps2[0] = shr2_rise_ps - opened2
let gaps2[1] = shr2_fall_ps - shr2_rise_ps
let gaps2[2] = ev2_rise_ps - shr2_fall_ps
let gaps2[3] = closed2 - ev2_fall_ps
let min_gap2_ps = vecmin(gaps2)
echo "min_gap2_ps = $&min_gap2_ps"

* check that the unused switch of the pair stays off
let idle2_mv = tap_idle2*1e3
if line_idle2 > tap_idle2
  let idle2_mv = line_idle2*1e3
end
echo "idle2_mv = $&idle2_mv"

* average the supply power over four cycles with tm low
meas tran current avg i(Vgen) from=5.5n to=15.5n
let power_uw = -current*vsup*1e6
echo "power_uw = $&power_uw"
.endc

.end
