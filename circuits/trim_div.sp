* Trim divider between the references
.subckt trim_div r1 r0 tap tm vdd vss

* equal legs, switched beside the tap
* The legs are 2 um wide so that rhigh mismatch leaves about 0.08 % of the swing (sigma) at the tap.
XR1 r1 n1 vss rhigh w=2u l=231u ; 157 kOhm typ, 100 kOhm at 1020 Ohm/sq and 105 C
XM1 n1 tm tap vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gmid_nmos L=0.13, same vgs in both legs
XM0 tap tm n0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR0 n0 r0 vss rhigh w=2u l=231u

* tap decoupling
XC tap vss cap_cmim w=11.5u l=11.5u
.ends trim_div
