* Threshold-voltage swing driver
.subckt vtdrv in out vdd vss

* input buffer
XM1 dn in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; inverter_delay typ wn=1.2 at 20 fF
XM2 dn in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; wp = 2 wn

* nand of data and feedback
XM3 pg in nand vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter_delay typ wn=1.2 at 20 fF, doubled for the stack
XM4 nand fb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack
XM5 pg in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds pg while in is low
XM6 pg fb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gmid_pmos L=0.13 |vgs|=0.6 13 uA/um, turns the pull-up off

* output stage
XM7 top pg vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; gmid_pmos L=0.13 |vgs|=1.08 131 uA/um, 0.35 ns rise at slow_hot
XM8 out dn vss vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u ; gmid_nmos L=0.13 vgs=1.2 376 uA/um, 0.5 ns fall at slow_hot

* The pull-up drives the line through about 320 ohm and the sensor watches the pull-up side.
* On an edge the sensor sees the line plus the IR drop, so it trips early by roughly the edge rate
* times the loop delay; at hold no current flows and it sees the line itself.
XRs top out vss rppd w=3e-6 l=3.4e-6

* sensor and feedback load
XM9 fb top vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; vth_lv L=0.5 0.232 V typ, gmid_nmos L=0.5 vgs=0.3 1.2 uA/um
XM10 fb fb vdd vdd sg13_lv_pmos w=0.8u l=0.25u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; gmid_pmos L=0.25 |vgs|=0.6 7.9 uA/um
XM11 fb in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge while in is low

* wire loads
Cwpg pg vss 3f
Cwfb fb vss 0.5f
Cwdn dn vss 3f
.ends vtdrv
