* Holding-loop gain of the one reference

* supply
Vdd vdd 0 {vdd}
.include $ROOT/circuits/refpair.sp

* two identical copies: the loop closed, and the loop killed by grounding the feedback nodes for ac
Xclosed r1c r0c vdd 0 refpair
Xkilled r1k r0k vdd 0 refpair
Cdead1 xkilled.xone1.fb 0 1
Cdead2 xkilled.xone2.fb 0 1

* ac current into the sense node of every driver
Iinj1 0 xclosed.xone1.top dc 0 ac 1
Iinj2 0 xclosed.xone2.top dc 0 ac 1
Iinj3 0 xkilled.xone1.top dc 0 ac 1
Iinj4 0 xkilled.xone2.top dc 0 ac 1

.control
set num_threads=1
op
print v(r1c) v(r1k) v(xclosed.xone1.fb) v(xclosed.xone1.pg)
ac dec 40 1e5 1e11
let ratio = v(xkilled.xone1.top)/v(xclosed.xone1.top) - 1
let gain_db = db(ratio)
let phase_deg = 180/pi*cph(ratio)
meas ac crossover when gain_db=0 fall=1
meas ac phase find phase_deg at=crossover
let phase_margin_deg = 180 + phase
print crossover phase_margin_deg
wrdata loop.txt gain_db phase_deg
.endc
.end
