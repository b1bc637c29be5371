* Reference line pair
.subckt refpair r1 r0 vdd vss

* one reference
Xone1 vdd near1 vdd vss vtdrv
Xone2 vdd near1 vdd vss vtdrv
Xone3 vdd near1 vdd vss vtdrv
Xone4 vdd near1 vdd vss vtdrv
Xone5 vdd near1 vdd vss vtdrv
Xone6 vdd near1 vdd vss vtdrv
Xone7 vdd near1 vdd vss vtdrv
Xone8 vdd near1 vdd vss vtdrv
Xline1 near1 r1 line
XRbleed r1 vss vss rhigh w=0.5e-6 l=80e-6
XCdecap near1 vss cap_cmim w=81.6u l=81.6u

* zero reference
Xzero1 vss near0 vdd vss vtdrv
Xline0 near0 r0 line
.ends refpair
