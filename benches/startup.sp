* Reference pair start-up and sampler load

* supply ramp over 100 ns
Vdd vdd 0 pwl(0 0 100n {vdd})

* reference pair under test
.include $ROOT/circuits/refpair.sp
Xref r1 r0 vdd 0 refpair

* static copy with its samplers tracking, for the settled levels
Vsteady vsteady 0 {vdd}
Xsteady r1steady r0steady vsteady 0 refpair
XS0one r1steady vsteady h0one 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XS0zero r0steady vsteady h0zero 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XC0one h0one 0 cap_cmim w=25.3u l=25.3u
XC0zero h0zero 0 cap_cmim w=25.3u l=25.3u

* sampler stand-in for 64 receivers, one bank for each sense amplifier phase
XS1one r1 trk1 h1one 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XS1zero r0 trk1 h1zero 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XS1share h1one shr1 h1zero 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XC1one h1one 0 cap_cmim w=25.3u l=25.3u
XC1zero h1zero 0 cap_cmim w=25.3u l=25.3u
XS2one r1 trk2 h2one 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XS2zero r0 trk2 h2zero 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XS2share h2one shr2 h2zero 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XC2one h2one 0 cap_cmim w=25.3u l=25.3u
XC2zero h2zero 0 cap_cmim w=25.3u l=25.3u

* sampler phases at 400 MHz, buffered from the ramped supply
Vtrk1 trk1p 0 pulse(0 {vdd} 0.1n 50p 50p 1.1n 2.5n)
Vshr1 shr1p 0 pulse(0 {vdd} 1.35n 50p 50p 0.25n 2.5n)
Vtrk2 trk2p 0 pulse(0 {vdd} 1.35n 50p 50p 1.1n 2.5n)
Vshr2 shr2p 0 pulse(0 {vdd} 2.6n 50p 50p 0.25n 2.5n)
Xdrive1 trk1 trk1p vdd 0 sg13g2_buf_8
Xdrive2 shr1 shr1p vdd 0 sg13g2_buf_8
Xdrive3 trk2 trk2p vdd 0 sg13g2_buf_8
Xdrive4 shr2 shr2p vdd 0 sg13g2_buf_8

.control
set num_threads=1
save v(r1) v(r0) v(r1steady) v(r0steady)
tran 5p 241n

* settled levels of the static copy
meas tran one avg v(r1steady) from=230n to=240n
meas tran zero avg v(r0steady) from=230n to=240n

* final sampled r1, the mean over the last 20 sampling edges
let final = 0
let edge = 215n
while edge < 240n
  meas tran sampled find v(r1) at=$&edge
  let final = final + sampled/20
  let edge = edge + 1.25n
end

* r1 and r0 just before every sampling edge after the ramp
let settle = 0
let worst_one = 0
let worst_zero = 0
let edge = 101.25n
while edge < 240n
  meas tran sampled find v(r1) at=$&edge
  meas tran sampled_zero find v(r0) at=$&edge
  if abs(sampled - final) > 0.05*final
    let settle = edge - 100n
  end
  if edge > 200n
    if abs(sampled - one) > worst_one
      let worst_one = abs(sampled - one)
    end
    if abs(sampled_zero - zero) > worst_zero
      let worst_zero = abs(sampled_zero - zero)
    end
  end
  let edge = edge + 1.25n
end

let settle_ns = settle*1e9
let one_mv = one*1000
let loaded_mv = final*1000
let zero_mv = zero*1000
let r1_error_mv = worst_one*1000
let r0_error_mv = worst_zero*1000
echo settle_ns = $&settle_ns
echo one_mv = $&one_mv
echo loaded_mv = $&loaded_mv
echo zero_mv = $&zero_mv
echo r1_error_mv = $&r1_error_mv
echo r0_error_mv = $&r0_error_mv
.endc
.end
