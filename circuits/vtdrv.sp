* Threshold-voltage swing driver
.subckt vtdrv in out vdd vss mult=1

* input buffer
XM1 dn in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u m={mult} ; inverter_delay typ wn=1.2, dn carries about 25 fF (XM10 22 fF by gmid_nmos L=0.13, 3 fF wire)
XM2 dn in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m={mult} ; wp = 2 wn

* The pull-up gate is a NAND of the data, the sensor and the armed flag. Once the edge has been cut,
* armed falls and the stack stays open, so the NAND draws no current while the line holds a one.
* edge nand
XM3 pg in stack1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m={mult} ; three in series, pg falls in about 100 ps at typ
XM4 stack1 fb stack2 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m={mult} ; as above
XM5 stack2 armed vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={mult} ; gate held high before the edge, stack node already low
XM6 pg in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m={mult} ; minimum, only holds pg while in is low
XM7 pg fb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m={mult} ; gmid_pmos L=0.13 |vgs|=0.6 13 uA/um, turns the pull-up off
XM8 pg armed vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m={mult} ; keeps the pull-up off after the edge

* output stage
XM9 top pg vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u m={mult} ; gmid_pmos L=0.13 |vgs|=1.08 131 uA/um
XM10 out dn vss vss sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u m={mult} ; gmid_nmos L=0.13 vgs=1.2 376 uA/um, 0.49 ns fall at slow_hot

* The sensor watches the pull-up side of a silicide resistor, so it trips early by the IR drop of
* the edge current. The resistor rises by 3100 ppm/K, so the cut comes earlier when hot, which
* offsets the falling sensor threshold and holds the mean one level between 0.27 and 0.35 V.
XRs top out vss rsil w=1e-6 l=58e-6 m={mult} ; 1 x 52 um put a one after a lone zero 10 to 40 mV above the keeper level

* The 0.3 pF at the output shrinks the kick that a sampler bank gives the line when it reconnects,
* so that every one of a frame lands within 10 % of the mean.
XCout out vss cap_cmim w={14.14u*sqrt(mult)} l={14.14u*sqrt(mult)}

* The edge sensor is switched off by armed once the edge has been cut, so its 4 uA is not drawn
* while the line holds a one. The keeper has a sensor of its own.
* edge sensor and its load
XM24 senses armed vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={mult} ; below 10 mV in series with the sensor
XM11 fb top senses vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u m={mult} ; vth_lv L=0.5 0.232 V typ, gmid_nmos L=0.5 vgs=0.32 1.8 uA/um
XM12 fb fb vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u m={mult} ; gmid_pmos L=0.25 |vgs|=0.66 12 uA/um, carries the 4 uA of the sensor
XM13 fb in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={mult} ; precharge while in is low

* armed flag, set while in is low and cleared once the pull-up has been turned off
XM14 armed in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m={mult} ; precharge
XM15 armed in discharge vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={mult} ; gmid_nmos L=1 vgs=1.2 126 uA/um, weak against the short overlap at the edge
XM16 discharge pg vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={mult} ; as above

* The keeper gate comes from a one-twelfth copy of the edge NAND, driven by a small sensor of its
* own, so the keeper holds the line near the level where the edge is cut. The diode on the keeper
* gate turns the keeper into a mirror once it conducts, which keeps the gain of the holding loop
* low enough for 60 degrees of margin on the bare data line (about 1 pF sets the dominant pole).
* The keeper sensor node carries about 3 fF against 16 to 21 fF on fb, so it is back at its hold
* point within the bit after an edge.
* keeper control
XM17 keep in kstack1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={mult} ; edge nand / 12
XM18 kstack1 kfb kstack2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={mult} ; as above
XM19 kstack2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={mult} ; stands for the armed device
XM20 keep in vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={mult} ; keeper off while in is low
XM21 keep kfb vdd vdd sg13_lv_pmos w=0.333u l=0.13u as=0.1132p ad=0.1132p ps=1.346u pd=1.346u m={mult} ; edge nand / 12
XM22 keep keep vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={mult} ; mirror ratio 6.7 to the keeper

* keeper sensor, the edge sensor scaled to 0.4
XM25 kfb top vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={mult} ; vth_lv L=0.5 0.232 V typ, 1.6 uA at the hold point
XM26 kfb kfb vdd vdd sg13_lv_pmos w=0.16u l=0.25u as=0.0544p ad=0.0544p ps=1.0u pd=1.0u m={mult} ; same ratio to the sensor as the edge load
XM27 kfb in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m={mult} ; precharge while in is low

* keeper
XM23 out keep vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={mult} ; gmid_pmos L=0.13 |vgs|=0.7 28 uA/um, 1.4 um left 51 deg at typ

* wire loads
Cwpg pg vss {3f*mult}
Cwfb fb vss {0.5f*mult}
Cwkfb kfb vss {0.3f*mult}
Cwdn dn vss {3f*mult}
.ends vtdrv
