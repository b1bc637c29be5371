* Trim divider between the references
.subckt trim_div r1 r0 tap tm vdd vss

* equal legs, switched beside the tap
XR1 r1 n1 vss rhigh w=1u l=113u
XM1 n1 tm tap vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gmid_nmos L=0.13 vgs=1.0 about 2 kOhm
XM0 tap tm n0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR0 n0 r0 vss rhigh w=1u l=113u

* tap decoupling
XC tap vss cap_cmim w=11.5u l=11.5u
.ends trim_div
