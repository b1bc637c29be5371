* Offset trim capacitors
.subckt trim_caps xp xn s b0 b1 b2 b3 vdd vss

* complements of sign and bits
XIS sb s vdd vss sg13g2_inv_1
XIB0 bb0 b0 vdd vss sg13g2_inv_1
XIB1 bb1 b1 vdd vss sg13g2_inv_1
XIB2 bb2 b2 vdd vss sg13g2_inv_1
XIB3 bb3 b3 vdd vss sg13g2_inv_1

* bit and sign select the side
XNP0 gp0 bb0 sb vdd vss sg13g2_nor2_1
XNN0 gn0 bb0 s vdd vss sg13g2_nor2_1
XNP1 gp1 bb1 sb vdd vss sg13g2_nor2_1
XNN1 gn1 bb1 s vdd vss sg13g2_nor2_1
XNP2 gp2 bb2 sb vdd vss sg13g2_nor2_1
XNN2 gn2 bb2 s vdd vss sg13g2_nor2_1
XNP3 gp3 bb3 sb vdd vss sg13g2_nor2_1
XNN3 gn3 bb3 s vdd vss sg13g2_nor2_1

* A unit is the channel of an NMOS with source and drain on the output node, about 0.3 fF
* while its gate is high. The smallest cap_cmim (2.1 fF) shifts the offset by 10.6 mV, about
* seven LSBs, so it cannot serve as the unit.

* binary units on xp
XMP0_0 xp gp0 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gmid_nmos L=0.25 cgg 1.4 fF/um, trimmed to the LSB
XMP1_0 xp gp1 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1_1 xp gp1 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_0 xp gp2 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_1 xp gp2 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_2 xp gp2 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2_3 xp gp2 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_0 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_1 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_2 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_3 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_4 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_5 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_6 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3_7 xp gp3 xp vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary units on xn
XMN0_0 xn gn0 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1_0 xn gn1 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1_1 xn gn1 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_0 xn gn2 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_1 xn gn2 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_2 xn gn2 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2_3 xn gn2 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_0 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_1 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_2 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_3 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_4 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_5 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_6 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3_7 xn gn3 xn vss sg13_lv_nmos w=0.15u l=0.243u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends trim_caps
