* Reference load of the other 63 receivers
.subckt refload r1 r0 trk shr vss

* reference switches and their open copies, 63 x 1.35 um
XM1 r1 trk h1 vss sg13_lv_nmos w=85.05u l=0.6u as=28.92p ad=28.92p ps=170.8u pd=170.8u ; sampler XM1 x 63
XM0 r0 trk h0 vss sg13_lv_nmos w=85.05u l=0.6u as=28.92p ad=28.92p ps=170.8u pd=170.8u
XMO1 r1 vss h1 vss sg13_lv_nmos w=85.05u l=0.6u as=28.92p ad=28.92p ps=170.8u pd=170.8u ; sampler XMO1 x 63
XMO0 r0 vss h0 vss sg13_lv_nmos w=85.05u l=0.6u as=28.92p ad=28.92p ps=170.8u pd=170.8u

* share switch, 63 x 3 um
XMS h1 shr h0 vss sg13_lv_nmos w=189u l=0.13u as=64.26p ad=64.26p ps=378.7u pd=378.7u ; sampler XMS x 63

* The plates are made 4030 fF, 63 x 64 fF, because one large plate has less edge capacitance
* than 63 small ones.
XC1 h1 vss cap_cmim w=51.7u l=51.7u
XC0 h0 vss cap_cmim w=51.7u l=51.7u
.ends refload
