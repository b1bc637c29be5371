* Receiver sampler
.subckt sampler rx r1 r0 tap trk_line trk_tap trk shr hd h1 h0 vss

* The switches use L=0.75 um so that a 0.50 V one at slow_cold and 1.08 V still has 0.18 V of
* overdrive with body effect. Every switch is the same device, so the charge each one leaves on
* its hold capacitor tracks between hd, h1 and h0 and cancels at vd = 0.

* line and tap onto hd
XMD1 rx trk_line hd vss sg13_lv_nmos w=1.25u l=0.75u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; vth_lv slow_cold L=0.75 0.32 V, 0.40 V at vsb=0.5 V
XMD2 rx trk_line hd vss sg13_lv_nmos w=1.25u l=0.75u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMT1 tap trk_tap hd vss sg13_lv_nmos w=1.25u l=0.75u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMT2 tap trk_tap hd vss sg13_lv_nmos w=1.25u l=0.75u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* references onto h1 and h0
XM1 r1 trk h1 vss sg13_lv_nmos w=1.25u l=0.75u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XM0 r0 trk h0 vss sg13_lv_nmos w=1.25u l=0.75u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* share switch, with a dummy that gives hd the same charge step
XMS h1 shr h0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; vth_lv slow_cold L=0.13 0.51 V
XMSD hd shr hd vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold capacitors, chd as two ch1 units
XCD1 hd vss cap_cmim w=5.24u l=5.24u ; 42 fF
XCD2 hd vss cap_cmim w=5.24u l=5.24u
XC1 h1 vss cap_cmim w=5.24u l=5.24u
XC0 h0 vss cap_cmim w=5.24u l=5.24u
.ends sampler
