* Reference pair start-up under the bus load
.include $ROOT/circuits/refpair.sp
.include $ROOT/benches/busload.inc

* supply ramp over 100 ns, shared by the pair and the bus clocks
Vdd vdd 0 pwl(0 0 100n {vdd})

* 400 MHz clock source with 50 ps edges
Vclock clock_src 0 pulse(0 {vdd} 0.6n 50p 50p 1.2n 2.5n)

* reference pair under test
Xref r1 r0 vdd 0 refpair

* reference samplers of 64 receivers: 63 in the scaled bus load and the lane's own
Xclock clock clock_src vdd 0 sg13g2_buf_4
Xbus r1 r0 clock trk1 trk2 shr1 shr2 vdd 0 busload
Xowntrk1 owntrk1 trk1 vdd 0 sg13g2_buf_2
Xownshr1 ownshr1 shr1 vdd 0 sg13g2_buf_2
Xowntrk2 owntrk2 trk2 vdd 0 sg13g2_buf_2
Xownshr2 ownshr2 shr2 vdd 0 sg13g2_buf_2
Xown1 r0 r1 r0 r0 0 0 owntrk1 ownshr1 hd1 h11 h01 0 sampler
Xown2 r0 r1 r0 r0 0 0 owntrk2 ownshr2 hd2 h12 h02 0 sampler

* A weak shunt on every node gives the open hold nodes a dc path for the operating point.
.option rshunt=1e10

.control
set num_threads=1
save v(r1) v(r0) v(vdd) v(trk1) v(trk2)
tran 50p 212n

* Settled levels at full supply with the samplers tracking: an operating point once the ramp has
* been simulated, with the supply set to its final value. The clock source is low at dc, so bank 2
* of every receiver tracks and nothing is shared.
meas tran supply find v(vdd) at=200n
alter vdd dc = $&supply
op
setplot tran1
let static_one = op1.r1
let static_zero = op1.r0

* The bank that opens at a rising clock edge is bank 2, at a falling edge bank 1. Each level is
* read 20 ps before its bank starts to open.
let mark = 0.9*supply

* loaded levels at the last eight sampling edges
let final = 0
let final_zero = 0
let error_one = 0
let error_zero = 0
let low = 10
let high = -10
let count = 161
while count < 169
  let edge = 0.625n + count*1.25n
  if count - 2*floor(count/2) > 0.5
    meas tran opening when v(trk1)=mark fall=1 td=$&edge
  else
    meas tran opening when v(trk2)=mark fall=1 td=$&edge
  end
  let when = opening - 20p
  meas tran sampled find v(r1) at=$&when
  meas tran sampled_zero find v(r0) at=$&when
  let final = final + sampled/8
  let final_zero = final_zero + sampled_zero/8
  let error_one = max(error_one, abs(sampled - static_one))
  let error_zero = max(error_zero, abs(sampled_zero - static_zero))
  let low = min(low, sampled)
  let high = max(high, sampled)
  let count = count + 1
end

* last sampling edge after the ramp at which r1 is still more than 5 % away
let settle = 0
let count = 80
while count < 169
  let edge = 0.625n + count*1.25n
  if count - 2*floor(count/2) > 0.5
    meas tran opening when v(trk1)=mark fall=1 td=$&edge
  else
    meas tran opening when v(trk2)=mark fall=1 td=$&edge
  end
  let when = opening - 20p
  meas tran sampled find v(r1) at=$&when
  if abs(sampled - final) > 0.05*final
    let settle = edge - 100n
  end
  let count = count + 1
end

let settle_ns = settle*1e9
let static_mv = static_one*1000
let loaded_mv = final*1000
let loaded_zero_mv = final_zero*1000
let r1_error_mv = error_one*1000
let r0_error_mv = error_zero*1000
let r1_ripple_mv = (high - low)*1000
echo settle_ns = $&settle_ns
echo static_mv = $&static_mv
echo loaded_mv = $&loaded_mv
echo loaded_zero_mv = $&loaded_zero_mv
echo r1_error_mv = $&r1_error_mv
echo r0_error_mv = $&r0_error_mv
echo r1_ripple_mv = $&r1_ripple_mv
.endc
.end
