Receiver core alone: held differential drift during evaluation
.include $ROOT/circuits/clkgen.sp
.include $ROOT/circuits/line.sp
.param one=0.33 zero=0 ref=0.30
Vdd vdd 0 {vdd}

* clock through a kit buffer, 400 MHz
Vclk clk_src 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
Xbc clk clk_src vdd 0 sg13g2_buf_8

* line with isolated ones and zeros, launched 100 ps after each clk edge
Vrx rx_src 0 pwl(0 0 2.60n {zero} 2.66n {one} 3.85n {one} 3.91n {zero} 6.35n {zero} 6.41n {one}
+ 8.85n {one} 8.91n {zero} 10.10n {zero} 10.16n {one} 11.35n {one} 11.41n {zero} 12.60n {zero} 12.66n {one}
+ 16.35n {one} 16.41n {zero} 17.60n {zero} 17.66n {one} 18.85n {one} 18.91n {zero})
Rrx rx_src rx_near 300
Xrx rx_near rx line

* references and the trim tap through their own lines
Vr1 r1_src 0 {ref}
Rr1 r1_src r1_near 300
Xr1 r1_near r1 line
Vr0 r0_src 0 {zero}
Rr0 r0_src r0_near 300
Xr0 r0_near r0 line
Vtap tap_src 0 {ref / 2}
Rtap tap_src tap 100k

* phases, trim code 0, normal mode
Vtm tm 0 0
Vcode code 0 0
Xclk clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd 0 clkgen

* core under test, its output loaded by a kit buffer
Xcore rx r1 r0 tap trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel
+ code code code code code code code code code code q1 q2 q1 q2 dout vdd vdd 0 rx_core
Xload dout_load dout vdd 0 sg13g2_buf_1
.ic v(q1)=0 v(q2)=0

* A weak shunt on every node helps the operating point at the slow corner.
.option rshunt=1e12

.control
set num_threads=1
save v(vdd) v(shr1) v(ev1) v(shr2) v(ev2) v(xcore.hd1) v(xcore.h11) v(xcore.h01) v(xcore.hd2) v(xcore.h12) v(xcore.h02)
tran 5p 22.5n
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let low = vsup / 10
let worst = 0
let smallest = 1

* every sampling edge after the first two: half 1 on falling clk edges, half 2 on rising ones
foreach side 1 2
  let vd = v(xcore.hd$side) - (v(xcore.h1$side) + v(xcore.h0$side)) / 2
  let swing = v(xcore.h1$side) - v(xcore.h0$side)
  let driftmax = 0
  let k = 1
  while k lt 8
    if $side = 1
      let tclk = k * 2.5e-9 + 2.5e-9
    else
      let tclk = k * 2.5e-9 + 1.25e-9
    end

    * The edges are measured from clkgen's own phases, and each is checked, since a failed meas keeps its old value.
    let tstart = 0
    let tshare = 0
    let tend = 0
    meas tran tstart when v(shr$side)=$&low rise=1 td=$&tclk
    meas tran tshare when v(shr$side)=$&low fall=1 td=$&tstart
    meas tran tend when v(ev$side)=$&half fall=1 td=$&tshare
    if tstart le tclk
      echo "core: half $side edge $&k: share never starts"
      let tend = 0
    end
    if tshare le tstart
      echo "core: half $side edge $&k: share never ends"
      let tend = 0
    end
    if tend gt tshare
      meas tran sampled find swing at=$&tstart
      meas tran vd0 find vd at=$&tshare
      meas tran vdhigh max vd from=$&tshare to=$&tend
      meas tran vdlow min vd from=$&tshare to=$&tend
      let change = vdhigh - vd0
      if abs(vdlow - vd0) gt abs(change)
        let change = vdlow - vd0
      end
      let drift = change / sampled * 100
      let vdmv = vd0 * 1000
      let swingmv = sampled * 1000
      echo "core: half $side edge $&k: vd $&vdmv mV, swing $&swingmv mV, drift $&drift %"
      if abs(drift) gt abs(driftmax)
        let driftmax = drift
      end
      if sampled lt smallest
        let smallest = sampled
      end
    else
      echo "core: half $side edge $&k: evaluation not found"
      let driftmax = 1000
    end
    let k = k + 1
  end
  let drift$side = abs(driftmax)
  if drift$side gt worst
    let worst = drift$side
  end
end
let swing_mv = smallest * 1000
echo "drift1_pct = $&drift1"
echo "drift2_pct = $&drift2"
echo "drift_pct = $&worst"
echo "swing_mv = $&swing_mv"
.endc
.end
