* Trim divider between the references
.subckt trim_div r1 r0 tap tm trk1_tap trk2_tap vdd vss

* equal legs, switched beside the tap
* The legs are 2 um wide so that rhigh mismatch leaves about 0.08 % of the swing (sigma) at the tap.
XR1 r1 n1 vss rhigh w=2u l=231u ; 157 kOhm typ, 100 kOhm at 1020 Ohm/sq and 105 C
XM1 n1 tm tap vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gmid_nmos L=0.13, same vgs in both legs
XM0 tap tm n0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR0 n0 r0 vss rhigh w=2u l=231u

* A copy of one data sampling path holds the tap while neither half tracks. Each data switch
* that opens leaves part of its channel charge on the tap, and the next switch to close takes
* it back. Without the copy that charge sits on the tap between the halves and moves its
* average, which the divider then corrects, so the sampled tap would read high.
* hold the tap between the halves
Xfill_p1 fill_m trk1_tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; two in series as wp=0.6
Xfill_p2 fill trk2_tap fill_m vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xfill_n1 fill trk1_tap vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3
Xfill_n2 fill trk2_tap vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF1 tap fill hf vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u ; as sampler XMT1, keep in step with sampler.sp
XMF2 tap fill hf vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XCF1 hf vss cap_cmim w=6.47u l=6.47u ; as sampler XCD1, 64 fF
XCF2 hf vss cap_cmim w=6.47u l=6.47u

* tap capacitor
XC tap vss cap_cmim w=8u l=8u ; 100 fF, keeps the tap within tens of mV at each switch event

* estimated wire loads
Cwfill fill vss 2f
Cwtap tap vss 3f
.ends trim_div
