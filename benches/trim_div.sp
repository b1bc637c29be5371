* Trim divider ratio and settling
Vdd vdd 0 {vdd}

* references through the source impedance
Vr1 r1s 0 0.3
Rr1 r1s r1 50
Vr0 r0s 0 0
Rr0 r0s r0 50

* trim mode from 20 ns, tap sampled onto hd every 2.5 ns
Vtm tms 0 pwl(0 0 20n 0 20.05n {vdd})
Rtm tms tm 100
Vtrk trks 0 pulse({vdd} 0 1.25n 50p 50p 1.30n 2.5n)
Rtrk trks trk 100
Vshr shrs 0 pulse(0 {vdd} 1.35n 50p 50p 150p 2.5n)
Rshr shrs shr 100

* divider under test, loaded by one sampler in trim mode
Vleg r1 r1d 0
XD r1d r0 tap tm vdd 0 trim_div
XS r1 r1 r0 tap 0 trk trk shr hd h1 h0 0 sampler
.ic v(tap)=0

.control
set num_threads=1
save v(tap) v(r1) v(r0) i(vleg)
tran 10p 2500n

* leakage with trim mode off
meas tran ioff avg i(vleg) from=10n to=19n
let ioff_na = ioff * 1e9
echo "off_current_na = $&ioff_na"

* ratio error against the midpoint of r1 and r0, averaged over the sampling ripple
meas tran tapavg avg v(tap) from=2480n to=2500n
meas tran r1avg avg v(r1) from=2480n to=2500n
meas tran r0avg avg v(r0) from=2480n to=2500n
meas tran ion avg i(vleg) from=2480n to=2500n
let ratio_error = (tapavg - (r1avg + r0avg) / 2) / (r1avg - r0avg) * 100
let ion_ua = ion * 1e6
echo "ratio_error_pct = $&ratio_error"
echo "current_ua = $&ion_ua"

* settling of the tap within 0.1 % of the swing
let band = tapavg - 0.001 * (r1avg - r0avg)
meas tran tsettle when v(tap)=$&band rise=1
let settle_ns = (tsettle - 20e-9) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
