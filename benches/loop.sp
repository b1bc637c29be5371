* Holding-loop gain of the one reference

* supply
Vdd vdd 0 {vdd}
.include $ROOT/circuits/refpair.sp

* reference pairs without the sampler load, each closed and killed
Xclosed r1closed r0closed vdd 0 refpair
Xkilled r1killed r0killed vdd 0 refpair
Xdivclosed r1divclosed r0divclosed vdd 0 refpair
Xdivkilled r1divkilled r0divkilled vdd 0 refpair

* trim divider draw of about 2 uA
XRdivclosed r1divclosed 0 0 rhigh w=0.5e-6 l=55e-6
XRdivkilled r1divkilled 0 0 rhigh w=0.5e-6 l=55e-6

* kill the loops by grounding every feedback node for ac
Cdeadkilled1 xkilled.xone1.fb 0 1
Cdeadkilled2 xkilled.xone2.fb 0 1
Cdeadkilled3 xkilled.xone3.fb 0 1
Cdeadkilled4 xkilled.xone4.fb 0 1
Cdeaddivkilled1 xdivkilled.xone1.fb 0 1
Cdeaddivkilled2 xdivkilled.xone2.fb 0 1
Cdeaddivkilled3 xdivkilled.xone3.fb 0 1
Cdeaddivkilled4 xdivkilled.xone4.fb 0 1

* equal ac currents into the sense node of every driver
Iinjclosed1 0 xclosed.xone1.top dc 0 ac 1
Iinjclosed2 0 xclosed.xone2.top dc 0 ac 1
Iinjclosed3 0 xclosed.xone3.top dc 0 ac 1
Iinjclosed4 0 xclosed.xone4.top dc 0 ac 1
Iinjkilled1 0 xkilled.xone1.top dc 0 ac 1
Iinjkilled2 0 xkilled.xone2.top dc 0 ac 1
Iinjkilled3 0 xkilled.xone3.top dc 0 ac 1
Iinjkilled4 0 xkilled.xone4.top dc 0 ac 1
Iinjdivclosed1 0 xdivclosed.xone1.top dc 0 ac 1
Iinjdivclosed2 0 xdivclosed.xone2.top dc 0 ac 1
Iinjdivclosed3 0 xdivclosed.xone3.top dc 0 ac 1
Iinjdivclosed4 0 xdivclosed.xone4.top dc 0 ac 1
Iinjdivkilled1 0 xdivkilled.xone1.top dc 0 ac 1
Iinjdivkilled2 0 xdivkilled.xone2.top dc 0 ac 1
Iinjdivkilled3 0 xdivkilled.xone3.top dc 0 ac 1
Iinjdivkilled4 0 xdivkilled.xone4.top dc 0 ac 1

.control
set num_threads=1

* hold point
op
let hold_mv = v(r1closed)*1000
let hold_divider_mv = v(r1divclosed)*1000
let hold_pg = v(xclosed.xone1.pg)
echo hold_mv = $&hold_mv
echo hold_divider_mv = $&hold_divider_mv
echo hold_pg_v = $&hold_pg
ac dec 40 1e4 1e10

* return ratio from the killed and closed impedances
let ratio = v(xkilled.xone1.top)/v(xclosed.xone1.top) - 1
let ratio_divider = v(xdivkilled.xone1.top)/v(xdivclosed.xone1.top) - 1
let gain_db = db(ratio)
let gain_divider_db = db(ratio_divider)
let phase = 180/pi*cph(ratio)
let phase_divider = 180/pi*cph(ratio_divider)
meas ac crossover when gain_db=0 fall=1
meas ac crossover_divider when gain_divider_db=0 fall=1
meas ac phase_at find phase at=crossover
meas ac phase_divider_at find phase_divider at=crossover_divider
meas ac dc_gain find gain_db at=1e4
let margin = 180 + phase_at
let margin_divider = 180 + phase_divider_at
let crossover_mhz = crossover/1e6
let crossover_divider_mhz = crossover_divider/1e6
echo dc_gain_db = $&dc_gain
echo crossover_mhz = $&crossover_mhz
echo crossover_divider_mhz = $&crossover_divider_mhz
echo phase_margin_no_divider_deg = $&margin
echo phase_margin_divider_deg = $&margin_divider
let phase_margin_deg = min(margin, margin_divider)
echo phase_margin_deg = $&phase_margin_deg
wrdata loop.txt gain_db phase gain_divider_db phase_divider

* Check the hold point against a transient that starts from it, because a failed
* operating point would silently become a transient one.
tran 50p 100n
meas tran settled find v(r1closed) at=100n
meas tran settled_divider find v(r1divclosed) at=100n
let op_check_mv = max(abs(settled - op1.r1closed), abs(settled_divider - op1.r1divclosed))*1000
echo op_check_mv = $&op_check_mv
.endc
.end
