* Threshold-voltage swing driver
.subckt vtdrv in out vdd vss

* input buffer
XM1 dn in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; inverter_delay
XM2 dn in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; wp = 2 wn
XM3 d dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter_delay
XM4 d dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; wp = 2 wn

* nand of data and feedback
XM5 pg in nand vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack
XM6 nand fb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack
XM7 pg in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; data side
XM8 pg fb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; feedback side

* output stage
XM9 top pg vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; pull-up
XM10 out dn vss vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u ; pull-down

* sensor and feedback load
XM11 fb top vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; vth_lv
XRs top out vss rppd w=3e-6 l=3.4e-6
XM12 fb fb vdd vdd sg13_lv_pmos w=0.8u l=0.25u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; weak load
XM13 fb in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge

* wire loads
Cwpg pg vss 3.0f
Cwfb fb vss 0.5f
Cwdn dn vss 3.0f
.ends vtdrv
