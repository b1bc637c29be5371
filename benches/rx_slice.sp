* Receiver slice with sampler, sense amplifier and trim
.param one=0.35 mid=0.15
Vdd vdd 0 {vdd}

* references and line through the source impedance
Vr1 r1s 0 0.3
Rr1 r1s r1 50
Vr0 r0s 0 0
Rr0 r0s r0 50
Vrx rxs 0 pwl(0 0 0.10n 0 0.15n {one} 1.35n {one} 1.40n {one} 2.60n {one} 2.65n {mid-0.010}
+ 3.85n {mid-0.010} 3.90n {one} 5.10n {one} 5.15n 0 6.35n 0 6.40n 0 7.60n 0 7.65n {mid+0.010}
+ 8.85n {mid+0.010} 8.90n 0 10.10n 0 10.15n {one} 11.35n {one} 11.40n {one} 12.60n {one}
+ 12.65n {mid-0.005} 13.85n {mid-0.005} 13.90n {one} 15.10n {one} 15.15n 0 16.35n 0 16.40n 0
+ 17.60n 0 17.65n {mid+0.005} 18.85n {mid+0.005} 18.90n 0 20.10n 0 20.15n {one} 21.35n {one}
+ 21.40n {one} 22.60n {one} 22.65n 0 23.85n 0 23.90n {one})
Rrx rxs rx 50

* phases of sense amplifier 1, clk rising at every 2.5 ns
Vtrk trks 0 pulse({vdd} 0 1.25n 50p 50p 1.40n 2.5n)
Rtrk trks trk 100
Vshr shrs 0 pulse(0 {vdd} 1.35n 50p 50p 150p 2.5n)
Rshr shrs shr 100
Vev evs 0 pulse(0 {vdd} 1.65n 50p 50p 0.80n 2.5n)
Rev evs ev 100

* slice under test, trim code 0 and trim mode off
XS rx r1 r0 tap trk 0 trk shr hd h1 h0 0 sampler
XD r1 r0 tap 0 vdd 0 trim_div
XSA hd h1 h0 ev xp xn q vdd 0 strongarm
XT xp xn 0 0 0 0 0 vdd 0 trim_caps
XL dout q 0 0 vdd 0 sg13g2_mux2_1
.ic v(q)=0

.control
set num_threads=1
save v(q) v(hd) v(h1) v(h0) v(xsa.outr) v(xsa.outd) v(vdd) i(vr1) i(vr0)
tran 2p 26n
let vd = v(hd) - (v(h1) + v(h0)) / 2
let dout = abs(v(xsa.outr) - v(xsa.outd))
meas tran vsup find v(vdd) at=1n
let half = vsup / 2

* decide, sample and drift in every cycle
let expect = vector(10)
compose expect values 1 0 0 1 1 0 0 1 1 0
let errors = 0
let driftmax = 0
let returnmax = 0
let k = 0
while k lt 10
  let tclose = k * 2.5e-9 + 1.33e-9
  let tshare = k * 2.5e-9 + 1.64e-9
  let tread = k * 2.5e-9 + 3.0e-9
  meas tran qk find v(q) at=$&tread
  meas tran h1k find v(h1) at=$&tclose
  meas tran h0k find v(h0) at=$&tclose
  meas tran vd0 find vd at=$&tshare

  * A decision that never comes leaves tdec at zero, since a failed meas keeps the old value.
  let tdec = 0
  meas tran tdec when dout=$&half td=$&tshare rise=1
  if tdec lt tshare
    let tdec = tread - 0.5e-9
  end
  meas tran vd1 find vd at=$&tdec

  let tsampled = k * 2.5e-9 + 1.34e-9
  let treturn = k * 2.5e-9 + 2.69e-9
  meas tran hds find v(hd) at=$&tsampled
  meas tran hdr find v(hd) at=$&treturn
  let back = abs(hdr - hds) * 1000
  if back gt returnmax
    let returnmax = back
  end
  let swing = h1k - h0k
  let drift = (vd1 - vd0) / swing * 100
  let decision = qk gt half
  let errors = errors + (decision ne expect[k])
  if abs(drift) gt abs(driftmax)
    let driftmax = drift
  end
  let vdmv = vd0 * 1000
  let ps = (tdec - tshare) * 1e12
  echo "cycle $&k: decision $&decision vd $&vdmv mV drift $&drift % decided $&ps ps after share"
  if k = 1
    let dec_m10 = decision
  end
  if k = 3
    let dec_p10 = decision
  end
  if k = 5
    let dec_m5 = decision
  end
  if k = 7
    let dec_p5 = decision
  end
  if k = 8
    let swing_mv = swing * 1000
  end
  let k = k + 1
end
echo "decision_p10 = $&dec_p10"
echo "decision_m10 = $&dec_m10"
echo "decision_p5 = $&dec_p5"
echo "decision_m5 = $&dec_m5"
echo "errors = $&errors"
echo "drift_pct = $&driftmax"
echo "swing_mv = $&swing_mv"
echo "hd_return_mv = $&returnmax"

* reference charge per decision, drawn from r1 and returned into r0
meas tran ir1 avg i(vr1) from=5n to=25n
meas tran ir0 avg i(vr0) from=5n to=25n
let r1_fc = -ir1 * 2.5e-9 * 1e15
let r0_fc = -ir0 * 2.5e-9 * 1e15
echo "r1_charge_fc = $&r1_fc"
echo "r0_charge_fc = $&r0_fc"
.endc
.end
