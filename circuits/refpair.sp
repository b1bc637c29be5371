* Reference line pair
.subckt refpair r1 r0 vdd vss

* Eight drivers share the one line, because the hold capacitors of 64 receivers take about 0.4 pC
* from it every bit. The 100 pF at the near end holds the line through each reconnection, and it
* also sets the dominant pole of the shared holding loop.
* one reference
Xone1 vdd near1 vdd vss vtdrv
Xone2 vdd near1 vdd vss vtdrv
Xone3 vdd near1 vdd vss vtdrv
Xone4 vdd near1 vdd vss vtdrv
Xone5 vdd near1 vdd vss vtdrv
Xone6 vdd near1 vdd vss vtdrv
Xone7 vdd near1 vdd vss vtdrv
Xone8 vdd near1 vdd vss vtdrv
XCnear1 near1 vss cap_cmim w=81.65u l=81.65u
XCnear2 near1 vss cap_cmim w=81.65u l=81.65u
XCnear3 near1 vss cap_cmim w=81.65u l=81.65u
XCnear4 near1 vss cap_cmim w=81.65u l=81.65u
XCnear5 near1 vss cap_cmim w=81.65u l=81.65u
XCnear6 near1 vss cap_cmim w=81.65u l=81.65u
XCnear7 near1 vss cap_cmim w=81.65u l=81.65u
XCnear8 near1 vss cap_cmim w=81.65u l=81.65u
XCnear9 near1 vss cap_cmim w=81.65u l=81.65u
XCnear10 near1 vss cap_cmim w=81.65u l=81.65u
Xline1 near1 r1 line

* Bleed r1 so that the keepers always conduct, and the holding loop can also pull the line down.
XMbleed r1 vdd vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gmid_nmos L=2 vgs=1.2 68 uA/um in saturation, about 40 uA at r1

* The pull-downs of twelve drivers return r0 after the hold capacitors have shared it up.
* zero reference
Xzero1 vss near0 vdd vss vtdrv
Xzero2 vss near0 vdd vss vtdrv
Xzero3 vss near0 vdd vss vtdrv
Xzero4 vss near0 vdd vss vtdrv
Xzero5 vss near0 vdd vss vtdrv
Xzero6 vss near0 vdd vss vtdrv
Xzero7 vss near0 vdd vss vtdrv
Xzero8 vss near0 vdd vss vtdrv
Xzero9 vss near0 vdd vss vtdrv
Xzero10 vss near0 vdd vss vtdrv
Xzero11 vss near0 vdd vss vtdrv
Xzero12 vss near0 vdd vss vtdrv
Xline0 near0 r0 line
.ends refpair
