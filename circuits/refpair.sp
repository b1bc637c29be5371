* Reference line pair
.subckt refpair r1 r0 vdd vss

* Sixteen drivers share the one line, because the hold capacitors of 64 receivers take about
* 0.4 pC from it every bit and each keeper supplies only some tens of microamperes. The 50 pF at the
* near end carries the line through each reconnection and sets the dominant pole of the shared loop.
* one reference
Xone1 vdd near1 vdd vss vtdrv
Xone2 vdd near1 vdd vss vtdrv
Xone3 vdd near1 vdd vss vtdrv
Xone4 vdd near1 vdd vss vtdrv
Xone5 vdd near1 vdd vss vtdrv
Xone6 vdd near1 vdd vss vtdrv
Xone7 vdd near1 vdd vss vtdrv
Xone8 vdd near1 vdd vss vtdrv
Xone9 vdd near1 vdd vss vtdrv
Xone10 vdd near1 vdd vss vtdrv
Xone11 vdd near1 vdd vss vtdrv
Xone12 vdd near1 vdd vss vtdrv
Xone13 vdd near1 vdd vss vtdrv
Xone14 vdd near1 vdd vss vtdrv
Xone15 vdd near1 vdd vss vtdrv
Xone16 vdd near1 vdd vss vtdrv
XCnear1 near1 vss cap_cmim w=81.65u l=81.65u
XCnear2 near1 vss cap_cmim w=81.65u l=81.65u
XCnear3 near1 vss cap_cmim w=81.65u l=81.65u
XCnear4 near1 vss cap_cmim w=81.65u l=81.65u
XCnear5 near1 vss cap_cmim w=81.65u l=81.65u
Xline1 near1 r1 line

* Bleed r1 so that the keepers always conduct and the holding loop can also pull the line down.
XMbleed r1 vdd vss vss sg13_lv_nmos w=1.2u l=10u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; gmid_nmos L=10 vgs=1.2 15 uA/um

* The pull-downs of eight drivers return r0 after the hold capacitors have shared it up.
* zero reference
Xzero1 vss near0 vdd vss vtdrv
Xzero2 vss near0 vdd vss vtdrv
Xzero3 vss near0 vdd vss vtdrv
Xzero4 vss near0 vdd vss vtdrv
Xzero5 vss near0 vdd vss vtdrv
Xzero6 vss near0 vdd vss vtdrv
Xzero7 vss near0 vdd vss vtdrv
Xzero8 vss near0 vdd vss vtdrv
Xline0 near0 r0 line
.ends refpair
