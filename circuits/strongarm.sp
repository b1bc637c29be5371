* StrongARM sense amplifier with SR latch
.subckt strongarm hd h1 h0 ev xp xn q vdd vss

* invert ev for tail and reset
XMEP evb ev vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter_delay wn=1.2 wp=2.4 into 10 fF
XMEN evb ev vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail
XMT tail evb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gmid_pmos L=0.13 49 uA/um at |vgs|=0.8

* input pair, two devices on hd against one each on h1 and h0
XMD1 xp hd tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u ; gmid_pmos L=0.13 cgg 0.44 fF/um at |vgs|=0.8
XMD2 xp hd tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMR1 xn h1 tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMR0 xn h0 tail vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u

* Each hold node also sees the opposite output node through a shorted copy of its input device.
* This cancels the differential kick from the gate-drain overlap, which otherwise pulls vd toward
* zero during evaluation and costs about 2 mV of offset sigma.
XMKD1 xn hd xn vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMKD2 xn hd xn vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMKR1 xp h1 xp vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMKR0 xp h0 xp vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u

* cross-coupled pair
XMPD outd outr xp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gmid_pmos L=0.13
XMPR outr outd xn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND outd outr vss vss sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vth_lv slow_cold L=0.35 0.37 V
XMNR outr outd vss vss sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset the tail too, so that the input devices are back in exactly the state they had while the
* samplers tracked. Each hold node then returns to its sampled voltage before its switch closes, and
* no evaluation charge is left for the tap or the reference lines.
XMRT tail evb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset while ev is low
XMRXP xp evb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRXN xn evb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMROD outd evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMROR outr evb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Buffer both outputs so that the latch state never loads the regeneration nodes unequally.
XMBDP setd outd vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMBDN setd outd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBRP setr outr vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMBRN setr outr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NAND latch, set by setr and reset by setd
XMLP1 q setr vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLP2 q qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLN1 q setr nq vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN2 nq qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP3 qb setd vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLP4 qb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMLN3 qb setd nqb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN4 nqb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends strongarm
