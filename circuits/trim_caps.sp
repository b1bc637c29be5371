* Offset trim capacitors
.subckt trim_caps xp xn s b0 b1 b2 b3 vdd vss

* complement of the sign
XIS sb s vdd vss sg13g2_inv_1

* bit and sign select the side, active low
XNP0 cp0 b0 s vdd vss sg13g2_nand2_1
XNN0 cn0 b0 sb vdd vss sg13g2_nand2_1
XNP1 cp1 b1 s vdd vss sg13g2_nand2_1
XNN1 cn1 b1 sb vdd vss sg13g2_nand2_1
XNP2 cp2 b2 s vdd vss sg13g2_nand2_1
XNN2 cn2 b2 sb vdd vss sg13g2_nand2_1
XNP3 cp3 b3 s vdd vss sg13g2_nand2_1
XNN3 cn3 b3 sb vdd vss sg13g2_nand2_1

* A unit is a minimum NMOS with its gate on the output node and source and drain on the control.
* With the control low its channel forms once the output rises past a threshold, which adds
* about 0.07 fF for the upper half of the evaluation. With the control high it never forms. A
* unit with its channel on the output node moved the offset by 2.4 mV, above the 2 mV LSB,
* and its junctions loaded the output node by 3.6 fF at every code. The units used here still
* load each output node with about 2.9 fF of overlap at every code.

* binary units on xp
XMP0_0 cp0 xp cp0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gmid_nmos L=0.13 cgg 1.27 fF/um off and 1.74 at vgs=0.8, trim_caps testbench LSB 1.87 mV
XMP1_0 cp1 xp cp1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1_1 cp1 xp cp1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_0 cp2 xp cp2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_1 cp2 xp cp2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_2 cp2 xp cp2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_3 cp2 xp cp2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_0 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_1 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_2 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_3 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_4 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_5 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_6 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_7 cp3 xp cp3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary units on xn
XMN0_0 cn0 xn cn0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1_0 cn1 xn cn1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1_1 cn1 xn cn1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_0 cn2 xn cn2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_1 cn2 xn cn2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_2 cn2 xn cn2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_3 cn2 xn cn2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_0 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_1 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_2 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_3 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_4 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_5 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_6 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_7 cn3 xn cn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends trim_caps
