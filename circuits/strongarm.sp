* StrongARM sense amplifier with SR latch
.subckt strongarm hd h1 h0 ev xp xn q vdd vss

* evaluate clock inverted for tail and reset
XMEP evb ev vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN evb ev vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail
XMT tail evb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, two devices on hd against one each on h1 and h0
XMD1 xp hd tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMD2 xp hd tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMR1 xn h1 tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMR0 xn h0 tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u

* kickback neutralization, gate to the opposite output node
XMND1 xn hd xn vdd sg13_lv_pmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMND2 xn hd xn vdd sg13_lv_pmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMNR1 xp h1 xp vdd sg13_lv_pmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMNR0 xp h0 xp vdd sg13_lv_pmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u

* cross-coupled pair
XMPD outd outr xp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR outr outd xn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND outd outr vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNR outr outd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset while ev is low
XMRXP xp evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRXN xn evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMROD outd evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMROR outr evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers keep the latch state off the regeneration nodes
XMBDP setd outd vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMBDN setd outd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBRP setr outr vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMBRN setr outr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NAND latch, set low by setr and reset low by setd
XMLP1 q setr vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLP2 q qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLN1 q setr nq vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN2 nq qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP3 qb setd vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLP4 qb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLN3 qb setd nqb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN4 nqb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends strongarm
