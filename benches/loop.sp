* Holding loops of the data driver and the one reference
.include $ROOT/circuits/refpair.sp

* supplies
Vdd vdd 0 {vdd}
Vtrim trim 0 {vdd}

* The 64 receivers take C x (r1 - r0)/2 from r1 and give it to r0 every bit, so they load the pair
* like 2 T / C = 610 Ohm between r1 and r0 (T = 1.25 ns, C = 64 x 64 fF).
* reference pairs with the bus load, each closed and killed
XAclosed a1closed a0closed vdd 0 refpair
XAkilled a1killed a0killed vdd 0 refpair
XRAclosed a1closed a0closed 0 rppd w=2e-6 l=4.3e-6
XRAkilled a1killed a0killed 0 rppd w=2e-6 l=4.3e-6

* the same with the trim divider
XBclosed b1closed b0closed vdd 0 refpair
XBkilled b1killed b0killed vdd 0 refpair
XRBclosed b1closed b0closed 0 rppd w=2e-6 l=4.3e-6
XRBkilled b1killed b0killed 0 rppd w=2e-6 l=4.3e-6
XDBclosed b1closed b0closed tapbclosed trim vdd vdd vdd 0 trim_div
XDBkilled b1killed b0killed tapbkilled trim vdd vdd vdd 0 trim_div

* idle pairs, with the bleed alone, without and with the trim divider
XCclosed c1closed c0closed vdd 0 refpair
XCkilled c1killed c0killed vdd 0 refpair
XDclosed d1closed d0closed vdd 0 refpair
XDkilled d1killed d0killed vdd 0 refpair
XDDclosed d1closed d0closed tapdclosed trim vdd vdd vdd 0 trim_div
XDDkilled d1killed d0killed tapdkilled trim vdd vdd vdd 0 trim_div

* Data drivers holding a one, with a bank of the far-end samplers tracking and 2, 10 and 30 uA
* drawn at the far end, which spans the keeper currents seen while a frame restores bank kicks.
* data drivers
XE1closed trim e1nclosed vdd 0 vtdrv
XE1killed trim e1nkilled vdd 0 vtdrv
XL1closed e1nclosed e1closed line
XL1killed e1nkilled e1killed line
XE2closed trim e2nclosed vdd 0 vtdrv
XE2killed trim e2nkilled vdd 0 vtdrv
XL2closed e2nclosed e2closed line
XL2killed e2nkilled e2killed line
XE3closed trim e3nclosed vdd 0 vtdrv
XE3killed trim e3nkilled vdd 0 vtdrv
XL3closed e3nclosed e3closed line
XL3killed e3nkilled e3killed line
XS1closed e1closed trim h1closed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS1killed e1killed trim h1killed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS2closed e2closed trim h2closed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS2killed e2killed trim h2killed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS3closed e3closed trim h3closed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS3killed e3killed trim h3killed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XH1closed h1closed 0 cap_cmim w=6.47u l=6.47u
XH1closedb h1closed 0 cap_cmim w=6.47u l=6.47u
XH1killed h1killed 0 cap_cmim w=6.47u l=6.47u
XH1killedb h1killed 0 cap_cmim w=6.47u l=6.47u
XH2closed h2closed 0 cap_cmim w=6.47u l=6.47u
XH2closedb h2closed 0 cap_cmim w=6.47u l=6.47u
XH2killed h2killed 0 cap_cmim w=6.47u l=6.47u
XH2killedb h2killed 0 cap_cmim w=6.47u l=6.47u
XH3closed h3closed 0 cap_cmim w=6.47u l=6.47u
XH3closedb h3closed 0 cap_cmim w=6.47u l=6.47u
XH3killed h3killed 0 cap_cmim w=6.47u l=6.47u
XH3killedb h3killed 0 cap_cmim w=6.47u l=6.47u
XR1closed e1closed 0 0 rhigh w=0.5e-6 l=55e-6
XR1killed e1killed 0 0 rhigh w=0.5e-6 l=55e-6
XR2closed e2closed 0 0 rhigh w=0.5e-6 l=11e-6
XR2killed e2killed 0 0 rhigh w=0.5e-6 l=11e-6
XR3closed e3closed 0 0 rhigh w=1e-6 l=7.4e-6
XR3killed e3killed 0 0 rhigh w=1e-6 l=7.4e-6

* kill every loop by grounding both sensor nodes for ac
Cka xakilled.xone.fb 0 1
Ckak xakilled.xone.kfb 0 1
Ckb xbkilled.xone.fb 0 1
Ckbk xbkilled.xone.kfb 0 1
Ckc xckilled.xone.fb 0 1
Ckck xckilled.xone.kfb 0 1
Ckd xdkilled.xone.fb 0 1
Ckdk xdkilled.xone.kfb 0 1
Cke1 xe1killed.fb 0 1
Cke1k xe1killed.kfb 0 1
Cke2 xe2killed.fb 0 1
Cke2k xe2killed.kfb 0 1
Cke3 xe3killed.fb 0 1
Cke3k xe3killed.kfb 0 1

* equal ac currents into the node that every loop passes through
Iaclosed 0 xaclosed.near1 dc 0 ac 1
Iakilled 0 xakilled.near1 dc 0 ac 1
Ibclosed 0 xbclosed.near1 dc 0 ac 1
Ibkilled 0 xbkilled.near1 dc 0 ac 1
Icclosed 0 xcclosed.near1 dc 0 ac 1
Ickilled 0 xckilled.near1 dc 0 ac 1
Idclosed 0 xdclosed.near1 dc 0 ac 1
Idkilled 0 xdkilled.near1 dc 0 ac 1
Ie1closed 0 e1nclosed dc 0 ac 1
Ie1killed 0 e1nkilled dc 0 ac 1
Ie2closed 0 e2nclosed dc 0 ac 1
Ie2killed 0 e2nkilled dc 0 ac 1
Ie3closed 0 e3nclosed dc 0 ac 1
Ie3killed 0 e3nkilled dc 0 ac 1

.control
set num_threads=1

* hold points
op
let reference_mv = v(a1closed)*1000
let reference_idle_mv = v(c1closed)*1000
let data_mv = v(e2closed)*1000
echo reference_mv = $&reference_mv
echo reference_idle_mv = $&reference_idle_mv
echo data_mv = $&data_mv

* return ratio of each loop from its killed and closed impedances
ac dec 40 1e4 1e10
let ratio_a = v(xakilled.near1)/v(xaclosed.near1) - 1
let ratio_b = v(xbkilled.near1)/v(xbclosed.near1) - 1
let ratio_c = v(xckilled.near1)/v(xcclosed.near1) - 1
let ratio_d = v(xdkilled.near1)/v(xdclosed.near1) - 1
let ratio_e1 = v(e1nkilled)/v(e1nclosed) - 1
let ratio_e2 = v(e2nkilled)/v(e2nclosed) - 1
let ratio_e3 = v(e3nkilled)/v(e3nclosed) - 1
foreach name a b c d e1 e2 e3
  let gain_$name = db(ratio_$name)
  let phase_$name = 180/pi*cph(ratio_$name)
  meas ac dc_$name find gain_$name at=1e4
  meas ac cross_$name when gain_$name=0 fall=1
  meas ac phase_at_$name find phase_$name at=cross_$name
  let margin_$name = 180 + phase_at_$name
end

* report
let reference_margin_deg = margin_a
let reference_divider_margin_deg = margin_b
let reference_idle_margin_deg = margin_c
let reference_idle_divider_margin_deg = margin_d
let data_margin_deg = min(margin_e1, min(margin_e2, margin_e3))
let reference_dc_gain_db = dc_a
let reference_idle_dc_gain_db = dc_c
let data_dc_gain_db = min(dc_e1, min(dc_e2, dc_e3))
let reference_crossover_mhz = cross_a/1e6
let reference_idle_crossover_mhz = cross_c/1e6
let data_crossover_mhz = max(cross_e1, max(cross_e2, cross_e3))/1e6
let reference_margin = min(min(margin_a, margin_b), min(margin_c, margin_d))
let phase_margin_deg = min(reference_margin, data_margin_deg)
echo reference_margin_deg = $&reference_margin_deg
echo reference_divider_margin_deg = $&reference_divider_margin_deg
echo reference_idle_margin_deg = $&reference_idle_margin_deg
echo reference_idle_divider_margin_deg = $&reference_idle_divider_margin_deg
echo data_margin_deg = $&data_margin_deg
echo reference_dc_gain_db = $&reference_dc_gain_db
echo reference_idle_dc_gain_db = $&reference_idle_dc_gain_db
echo data_dc_gain_db = $&data_dc_gain_db
echo reference_crossover_mhz = $&reference_crossover_mhz
echo reference_idle_crossover_mhz = $&reference_idle_crossover_mhz
echo data_crossover_mhz = $&data_crossover_mhz
echo phase_margin_deg = $&phase_margin_deg

* Check the hold points against a transient that starts from them, because a failed operating
* point would silently become a transient one.
tran 50p 20n
meas tran end_a find v(a1closed) at=20n
meas tran end_b find v(b1closed) at=20n
meas tran end_c find v(c1closed) at=20n
meas tran end_d find v(d1closed) at=20n
meas tran end_e1 find v(e1closed) at=20n
meas tran end_e2 find v(e2closed) at=20n
meas tran end_e3 find v(e3closed) at=20n
let moved_a = abs(end_a - op1.a1closed)
let moved_b = abs(end_b - op1.b1closed)
let moved_c = abs(end_c - op1.c1closed)
let moved_d = abs(end_d - op1.d1closed)
let moved_e = max(abs(end_e1 - op1.e1closed), max(abs(end_e2 - op1.e2closed), abs(end_e3 - op1.e3closed)))
let op_check_mv = max(max(moved_a, moved_b), max(max(moved_c, moved_d), moved_e))*1000
echo op_check_mv = $&op_check_mv
.endc
.end
