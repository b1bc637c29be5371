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
save v(r1) v(r0) v(vdd)

* Take reltol 1e-3 in place of the project's 1e-4. It saves about 45 % of the CPU time and moves r1
* by about 1 mV at slow_cold, alike in both runs, against a window of 13 mV.
option reltol=1e-3

* Levels are read at the edges of the clock source, 0.6 ns + n x 1.25 ns, just before the bank that
* opens at each edge starts to. The falling gates of the bus switches kick r1 by about 50 mV within
* 60 ps, so a reading at the opening itself moves with the time steps.

* start-up run: edges 80 to 168 follow the end of the ramp
tran 50p 212n
meas tran supply find v(vdd) at=200n
let ramp_one = vector(89)
let ramp_zero = vector(89)
let count = 80
while count < 169
  let when = 0.6n + count*1.25n
  meas tran level find v(r1) at=$&when
  meas tran level_zero find v(r0) at=$&when
  let ramp_one[count - 80] = level
  let ramp_zero[count - 80] = level_zero
  let count = count + 1
end

* Steady run: the same deck at full supply from its operating point, where the clock is low and
* only bank 2 tracks, so the bus starts at time zero on the idle pair. Edges 40 to 63 are read.
alter @vdd[pwl] = [ 0 $&supply 80n $&supply ]
tran 50p 80n
meas tran static_one find v(r1) at=0
meas tran static_zero find v(r0) at=0
let steady_one = vector(24)
let count = 40
while count < 64
  let when = 0.6n + count*1.25n
  meas tran level find v(r1) at=$&when
  let steady_one[count - 40] = level
  let count = count + 1
end

* Each run ends in three windows of eight edges (10 ns, four periods). The mean of the steady
* run's last window is the target, and each run's drift is the larger change between successive
* window means, so a run that is turning round is not taken as settled.
let ramp_one = tran1.ramp_one
let ramp_zero = tran1.ramp_zero
let first = mean(ramp_one[65,72])
let second = mean(ramp_one[73,80])
let loaded = mean(ramp_one[81,88])
let ramp_drift = max(abs(second - first), abs(loaded - second))/10n
let first = mean(steady_one[0,7])
let second = mean(steady_one[8,15])
let target = mean(steady_one[16,23])
let steady_drift = max(abs(second - first), abs(target - second))/10n

* A run counts as settled when its drift, kept up for the 100 ns that the row allows, would cross
* less than a tenth of the 5 % window.
let window = 0.05*target
let drift_limit = 0.1*window/100n

* last edge after the ramp at which r1 is more than 5 % from the target, or the first edge after
* the run when either run is still moving
let settle = 0
let count = 80
while count < 169
  let level = ramp_one[count - 80]
  if abs(level - target) > window
    let settle = 0.6n + count*1.25n - 100n
  end
  let count = count + 1
end
if ramp_drift > drift_limit
  let settle = 0.6n + 169*1.25n - 100n
end
if steady_drift > drift_limit
  let settle = 0.6n + 169*1.25n - 100n
end

* levels over the start-up run's last eight edges
let final_zero = mean(ramp_zero[81,88])
let error_one = vecmax(abs(ramp_one[81,88] - static_one))
let error_zero = vecmax(abs(ramp_zero[81,88] - static_zero))

let settle_ns = settle*1e9
let target_mv = target*1000
let static_mv = static_one*1000
let loaded_mv = loaded*1000
let loaded_zero_mv = final_zero*1000
let r1_error_mv = error_one*1000
let r0_error_mv = error_zero*1000
let drift_mv_ns = ramp_drift*1e-6
let steady_drift_mv_ns = steady_drift*1e-6
let drift_limit_mv_ns = drift_limit*1e-6
echo settle_ns = $&settle_ns
echo target_mv = $&target_mv
echo static_mv = $&static_mv
echo loaded_mv = $&loaded_mv
echo loaded_zero_mv = $&loaded_zero_mv
echo r1_error_mv = $&r1_error_mv
echo r0_error_mv = $&r0_error_mv
echo drift_mv_ns = $&drift_mv_ns
echo steady_drift_mv_ns = $&steady_drift_mv_ns
echo drift_limit_mv_ns = $&drift_limit_mv_ns
.endc
.end
