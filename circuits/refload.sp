* Reference load of the other 63 receivers
.subckt refload r1 r0 trk shr vss

* reference switches, 63 x 1.25 um
XM1 r1 trk h1 vss sg13_lv_nmos w=78.75u l=0.75u as=26.78p ad=26.78p ps=158.2u pd=158.2u ; sampler XM1 x 63
XM0 r0 trk h0 vss sg13_lv_nmos w=78.75u l=0.75u as=26.78p ad=26.78p ps=158.2u pd=158.2u

* share switch, 63 x 0.6 um
XMS h1 shr h0 vss sg13_lv_nmos w=37.8u l=0.13u as=12.85p ad=12.85p ps=76.28u pd=76.28u ; sampler XMS x 63

* The plates are made 2646 fF, 63 x 42 fF, because one large plate has less edge capacitance
* than 63 small ones.
XC1 h1 vss cap_cmim w=41.95u l=41.95u
XC0 h0 vss cap_cmim w=41.95u l=41.95u
.ends refload
