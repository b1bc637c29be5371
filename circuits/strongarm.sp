* StrongARM sense amplifier with SR latch
.subckt strongarm hd h1 h0 ev xp xn q vdd vss

* invert ev for tail and reset
XMEP evb ev vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; inverter_delay wn=0.6 into 8 fF
XMEN evb ev vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tail
XMT tail evb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; gmid_pmos L=0.13 105 uA/um at |vgs|=1.0, sized for 5 mV inside the slow_cold window

* input pair, two devices on hd against one each on h1 and h0
* L=0.35 keeps the length mismatch (2 nm) under 1% of the current; the 3.4/0.13 um devices of the
* first cut gave 5.5 mV of offset on their own. The devices have no kickback copies, because a copy's
* channel charge adds to the evaluation drift about as much as it cancels the overlap kick.
XMD1 xp hd tail vdd sg13_lv_pmos w=1.35u l=0.35u as=0.459p ad=0.459p ps=3.38u pd=3.38u ; gmid_pmos L=0.35 cgg 3.9 fF/um at |vgs|=1.2, mismatch 3.3 mV
XMD2 xp hd tail vdd sg13_lv_pmos w=1.35u l=0.35u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMR1 xn h1 tail vdd sg13_lv_pmos w=1.35u l=0.35u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMR0 xn h0 tail vdd sg13_lv_pmos w=1.35u l=0.35u as=0.459p ad=0.459p ps=3.38u pd=3.38u

* cross-coupled pair
XMPD outd outr xp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vth_lv slow_cold L=0.13 0.53 V, longer L regenerates too slowly at slow_cold
XMPR outr outd xn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND outd outr vss vss sg13_lv_nmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; vth_lv slow_cold L=0.35 0.37 V
XMNR outr outd vss vss sg13_lv_nmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Reset the tail too, so that the input devices lose their channel charge and each hold node
* returns to its sampled voltage before its switch closes.
XMRT tail evb vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gmid_nmos L=0.13 376 uA/um at vgs=1.2

* reset while ev is low
XMRXP xp evb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRXN xn evb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMROD outd evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMROR outr evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Buffer both outputs so that the latch state never loads the regeneration nodes unequally.
XMBDP setd outd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f
XMBDN setd outd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBRP setr outr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBRN setr outr vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* NAND latch, set by setr and reset by setd
XMLP1 q setr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 into the mux input
XMLP2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN1 q setr nq vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN2 nq qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP3 qb setd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP4 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN3 qb setd nqb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN4 nqb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends strongarm
