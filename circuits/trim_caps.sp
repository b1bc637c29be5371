* Offset trim capacitors
.subckt trim_caps xp xn s b0 b1 b2 b3 vdd vss

* complement of the sign
XIS sb s vdd vss sg13g2_inv_1

* bit and sign select the side
XAP0 cp0 b0 s vdd vss sg13g2_and2_1
XAN0 cn0 b0 sb vdd vss sg13g2_and2_1
XAP1 cp1 b1 s vdd vss sg13g2_and2_1
XAN1 cn1 b1 sb vdd vss sg13g2_and2_1
XAP2 cp2 b2 s vdd vss sg13g2_and2_1
XAN2 cn2 b2 sb vdd vss sg13g2_and2_1
XAP3 cp3 b3 s vdd vss sg13g2_and2_1
XAN3 cn3 b3 sb vdd vss sg13g2_and2_1

* A unit is a PMOS with its gate on the output node and source and drain on the control. With the
* control high its channel holds from reset until the node passes vdd less a threshold, so it loads the
* node through the whole integration. With the control low it never forms. At 1.2 V, 27 C the largest
* code must move the threshold by 1.25 times the worst untrimmed offset of the drawn core at every offset
* condition, which sets L = 0.2 um. Each output node carries about 2.8 fF of unused units.

* binary units on xp
XMP0_0 cp0 xp cp0 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gmid_pmos L=0.18 to 0.25, cgg about 1.22 fF/um off and 2.35 at |vgs|=1.2; offset slice on the drawn core 3.0 mV a code
XMP1_0 cp1 xp cp1 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1_1 cp1 xp cp1 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_0 cp2 xp cp2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_1 cp2 xp cp2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_2 cp2 xp cp2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_3 cp2 xp cp2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_0 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_1 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_2 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_3 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_4 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_5 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_6 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_7 cp3 xp cp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary units on xn
XMN0_0 cn0 xn cn0 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1_0 cn1 xn cn1 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1_1 cn1 xn cn1 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_0 cn2 xn cn2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_1 cn2 xn cn2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_2 cn2 xn cn2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_3 cn2 xn cn2 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_0 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_1 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_2 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_3 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_4 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_5 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_6 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_7 cn3 xn cn3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends trim_caps
