* Receiver sampler
.subckt sampler rx r1 r0 tap trk_line trk_tap trk shr hd h1 h0 vss

* Every hold unit sees exactly one switch that samples and one that stays open, all of the
* same size and driven by matched edges, so hd and the shared midpoint get the same pedestal.
* The switches use L=0.6 um so that a 0.50 V one at slow_cold and 1.08 V still has 0.16 V of
* overdrive with body effect (L=0.5 um leaves 0.145 V).

* line and tap onto the two hd units
XMD1 rx trk_line hd vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u ; vth_lv slow_cold L=0.5 0.346 V and L=0.75 0.322 V, 0.422 V here at vsb=0.5 V
XMD2 rx trk_line hd vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMT1 tap trk_tap hd vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMT2 tap trk_tap hd vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u

* references onto h1 and h0, each beside an open copy that stands for the tap switch of an hd unit
XM1 r1 trk h1 vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XM0 r0 trk h0 vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMO1 r1 vss h1 vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMO0 r0 vss h0 vss sg13_lv_nmos w=1.35u l=0.6u as=0.459p ad=0.459p ps=3.38u pd=3.38u

* share switch, with a dummy that gives hd the same charge step
XMS h1 shr h0 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gmid_nmos L=0.13, about 0.5 kOhm on 32 fF at slow_cold, four time constants in 70 ps
XMSD hd shr hd vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Hold units of 64 fF are 15 times the channel capacitance of an input device (4.3 fF), which
* keeps the evaluation drift of a full one within 5% of the swing. With overlap and fringe an input
* gate is 5.3 fF in evaluation (gmid_pmos L=0.35, 3.9 fF/um at |vgs|=1.2), so each hold node
* carries 12 times the gate capacitance on it. chd is two units.
XCD1 hd vss cap_cmim w=6.47u l=6.47u ; 64 fF
XCD2 hd vss cap_cmim w=6.47u l=6.47u
XC1 h1 vss cap_cmim w=6.47u l=6.47u
XC0 h0 vss cap_cmim w=6.47u l=6.47u
.ends sampler
