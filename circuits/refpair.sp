* Reference line pair
.subckt refpair r1 r0 vdd vss

* one reference, four drivers in parallel
Xone1 vdd near1 vdd vss vtdrv
Xone2 vdd near1 vdd vss vtdrv
Xone3 vdd near1 vdd vss vtdrv
Xone4 vdd near1 vdd vss vtdrv
XCnear near1 vss cap_cmim w=81.6u l=81.6u
Xline1 near1 r1 line

* Bleed r1 with a long NMOS so that the current exceeds the off leakage of the
* four pull-ups at fast_hot and the loop keeps conducting.
XMbleed r1 vdd vss vss sg13_lv_nmos w=1.2u l=10u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; gmid_nmos L=10 vgs=1.2 15 uA/um

* zero reference
Xzero vss near0 vdd vss vtdrv
Xline0 near0 r0 line
.ends refpair
