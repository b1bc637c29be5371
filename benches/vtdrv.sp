* vtdrv block testbench

* supplies
Vdd vdd 0 {vdd}
Vdriver vdriver 0 {vdd}

* data pattern: isolated one, isolated zero, 45 ns of ones, 64 bits of PRBS7
Vpattern pattern 0 pwl(
+ 0n 0 7n 0 7.05n {vdd} 8.25n {vdd} 8.3n 0 10.75n 0
+ 10.8n {vdd} 12n {vdd} 12.05n 0 13.25n 0 13.3n {vdd} 14.5n {vdd}
+ 14.55n 0 17n 0 17.05n {vdd} 62n {vdd} 62.05n 0 67n 0
+ 67.05n {vdd} 75.75n {vdd} 75.8n 0 83.25n 0 83.3n {vdd} 84.5n {vdd}
+ 84.55n 0 90.75n 0 90.8n {vdd} 93.25n {vdd} 93.3n 0 98.25n 0
+ 98.3n {vdd} 99.5n {vdd} 99.55n 0 100.75n 0 100.8n {vdd} 102n {vdd}
+ 102.05n 0 105.75n 0 105.8n {vdd} 110.75n {vdd} 110.8n 0 113.25n 0
+ 113.3n {vdd} 114.5n {vdd} 114.55n 0 118.25n 0 118.3n {vdd} 119.5n {vdd}
+ 119.55n 0 120.75n 0 120.8n {vdd} 123.25n {vdd} 123.3n 0 125.75n 0
+ 125.8n {vdd} 129.5n {vdd} 129.55n 0 130.75n 0 130.8n {vdd} 132n {vdd}
+ 132.05n 0 133.25n 0 133.3n {vdd} 134.5n {vdd} 134.55n 0 137n 0
+ 137.05n {vdd} 143.25n {vdd} 143.3n 0 144.5n 0 144.55n {vdd} 145.75n {vdd}
+ 145.8n 0)
Xbuffer in pattern vdd 0 sg13g2_buf_4

* driver under test with its line and the samplers at the far end
Xdriver in out vdriver 0 vtdrv
Vsense out near 0
Xline near far line
XCfar far 0 cap_cmim w=5.2u l=5.2u

* reference copy held at its static one level by a 1 uA bleed
Xhold vdd outhold vdd 0 vtdrv
Xlinehold outhold farhold line
XChold farhold 0 cap_cmim w=5.2u l=5.2u
XRbleed farhold 0 0 rhigh w=0.5e-6 l=200e-6

.control
set num_threads=1
save v(vdd) v(in) v(far) v(farhold) i(vdriver) i(vsense)
tran 2p 149.5n

* static level and the data line against it
meas tran supply find v(vdd) at=1n
meas tran one avg v(farhold) from=140n to=149n
meas tran runend find v(far) at=61.9n
meas tran peak max v(far) from=5n to=149n
let half = supply/2
let near_one = 0.9*one
let near_zero = 0.05*one

* rise to within 10 % and fall below 5 %
meas tran rise1 trig v(in) val=half rise=1 td=6.5n targ v(far) val=near_one rise=1 td=6.5n
meas tran rise2 trig v(in) val=half rise=1 td=10.2n targ v(far) val=near_one rise=1 td=10.2n
meas tran rise3 trig v(in) val=half rise=1 td=12.7n targ v(far) val=near_one rise=1 td=12.7n
meas tran rise4 trig v(in) val=half rise=1 td=16.5n targ v(far) val=near_one rise=1 td=16.5n
meas tran fall1 trig v(in) val=half fall=1 td=7.7n targ v(far) val=near_zero fall=1 td=7.7n
meas tran fall2 trig v(in) val=half fall=1 td=11.5n targ v(far) val=near_zero fall=1 td=11.5n
meas tran fall3 trig v(in) val=half fall=1 td=14n targ v(far) val=near_zero fall=1 td=14n
meas tran fall4 trig v(in) val=half fall=1 td=61.5n targ v(far) val=near_zero fall=1 td=61.5n

* supply power over the 64 PRBS7 bits
let charging = (i(vsense) + abs(i(vsense)))/2
meas tran qsupply integ i(vdriver) from=67n to=147n
meas tran qline integ charging from=67n to=147n

let one_mv = one*1000
let run_end_mv = runend*1000
let overshoot_mv = (peak - one)*1000
let rise_ns = max(max(rise1, rise2), max(rise3, rise4))*1e9
let fall_ns = max(max(fall1, fall2), max(fall3, fall4))*1e9
let power_uw = -qsupply*supply/80n*1e6
let line_uw = qline*supply/80n*1e6
let driver_uw = power_uw - line_uw
echo one_mv = $&one_mv
echo run_end_mv = $&run_end_mv
echo overshoot_mv = $&overshoot_mv
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo power_uw = $&power_uw
echo line_uw = $&line_uw
echo driver_uw = $&driver_uw
.endc
.end
