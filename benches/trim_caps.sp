* Trim transfer of one sense amplifier of the drawn core
Vdd vdd 0 {vdd}

* references and data through the source impedance
Vr1 r1s 0 0.3
Rr1 r1s r1 50
Vr0 r0s 0 0
Rr0 r0s r0 50
Vrx rxs 0 0.15
Rrx rxs rx 50

* one decision: samplers open, share, evaluate
Vtrk trk 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Vshr shr 0 pwl(0 0 0.3n 0 0.35n {vdd} 0.5n {vdd} 0.55n 0)
Vev ev 0 pwl(0 0 0.6n 0 0.65n {vdd})

* trim code pins
Es sd 0 vdd 0 0
Rs sd s 1k
Eb0 b0d 0 vdd 0 0
Rb0 b0d b0 1k
Eb1 b1d 0 vdd 0 0
Rb1 b1d b1 1k
Eb2 b2d 0 vdd 0 0
Rb2 b2d b2 1k
Eb3 b3d 0 vdd 0 0
Rb3 b3d b3 1k

* sense amplifier 1 of the drawn core, half 2 idle and in reset
XC rx r1 r0 tap trk trk trk_tap shr ev 0 0 0 0 0 sel
+ s b0 b1 b2 b3 0 0 0 0 0 q q2 0 0 dout vdd vdd 0 rx_core
Vtap tap 0 0
Vtrt trk_tap 0 0
Vsel sel 0 0
XL qb q 0 0 vdd 0 sg13g2_mux2_1
.ic v(q)=0

.control
set num_threads=1
save v(q)
let base = 0
let last = 0
let steps = 0
let stepmax = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 -1 -2 -3 -4 -5 -6 -7 -8 -9 -10 -11 -12 -13 -14 -15
  * set sign and bits
  let c = $code
  let negative = c lt 0
  let m = abs(c)
  let bit3 = m gt 7.5
  let m = m - 8 * bit3
  let bit2 = m gt 3.5
  let m = m - 4 * bit2
  let bit1 = m gt 1.5
  let bit0 = m - 2 * bit1
  alter es gain = negative
  alter eb3 gain = bit3
  alter eb2 gain = bit2
  alter eb1 gain = bit1
  alter eb0 gain = bit0
  if c = -1
    let last = base
  end

  * bisect the switching point around the last code
  let lo = last - 0.001
  let hi = last + 0.006
  if c lt 0
    let lo = last - 0.006
    let hi = last + 0.001
  end
  if c = 0
    let lo = -0.05
    let hi = 0.05
  end
  repeat 10
    let mid = (lo + hi) / 2
    let vin = 0.15 + mid
    alter vrx dc = vin
    tran 5p 1.4n
    meas tran qv find v(q) at=1.35n
    if qv gt 0.5
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let off = (lo + hi) / 2

  * report the shift against code 0
  if c = 0
    let base = off
    let offmv = off * 1000
    echo "offset_mv = $&offmv"
  else
    let shift = (off - base) * 1000
    let step = abs(off - last) * 1000
    if step gt stepmax
      let stepmax = step
    end
    echo "shift_mv_code$code = $&shift"
    if c = 15
      let top = shift
    end
    if c = -15
      let bottom = shift
    end
  end
  let last = off
end
let lsb = (top - bottom) / 30
echo "lsb_mv = $&lsb"
echo "range_pos_mv = $&top"
echo "range_neg_mv = $&bottom"
echo "step_max_mv = $&stepmax"
.endc
.end
