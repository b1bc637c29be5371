* Trim divider between the references
.subckt trim_div r1 r0 tap tm vdd vss

* equal legs, switched beside the tap
* The legs are 2 um wide so that rhigh mismatch leaves about 0.08 % of the swing (sigma) at the tap.
XR1 r1 n1 vss rhigh w=2u l=231u ; 157 kOhm typ, 100 kOhm at 1020 Ohm/sq and 105 C
XM1 n1 tm tap vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gmid_nmos L=0.13, same vgs in both legs
XM0 tap tm n0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR0 n0 r0 vss rhigh w=2u l=231u

* The tap capacitor is 2 pF because each tap switch leaves about 6 fC on the tap when it opens,
* and the divider cannot restore it within the cycle. With 200 fF the samplers saw the tap about
* 3.6 mV high in trim mode, with 2 pF about 1 mV. The tap then settles in about 1.1 us at typ.
XC tap vss cap_cmim w=36.5u l=36.5u
.ends trim_div
