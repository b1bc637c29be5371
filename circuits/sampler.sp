* Receiver sampler
.subckt sampler rx r1 r0 tap trk_line trk_tap trk shr hd h1 h0 vss

* line and tap onto hd
XMD1 rx trk_line hd vss sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; vth_lv slow_cold L=0.75: 0.32 V, 0.40 V at vsb=0.5
XMD2 rx trk_line hd vss sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT1 tap trk_tap hd vss sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2 tap trk_tap hd vss sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* references onto h1 and h0
XM1 r1 trk h1 vss sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0 r0 trk h0 vss sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* share switch, with a dummy that gives hd the same charge step
XMS h1 shr h0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSD hd shr hd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold capacitors, chd as two ch1 units
XCD1 hd vss cap_cmim w=4.42u l=4.42u
XCD2 hd vss cap_cmim w=4.42u l=4.42u
XC1 h1 vss cap_cmim w=4.42u l=4.42u
XC0 h0 vss cap_cmim w=4.42u l=4.42u
.ends sampler
