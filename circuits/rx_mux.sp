* Receiver output mux and latch
.subckt rx_mux f1 f2 sel dout vdd vss

* Each input is a registered decision that settled half a period before it is selected and changes
* only after it has been deselected, so the mux needs no break-before-make and sel reaches the
* output through two stages.
* invert select
Xsel_b_n sel_b sel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 5f: fall 51 ps typ, 78 ps slow_hot
Xsel_b_p sel_b sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverter_delay wn=0.3 5f: rise 47 ps typ, 68 ps slow_hot

* drive the hold node from f1 while sel is high
Xf1_n1 f1_low f1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series as wn=0.15, inverter_delay wn=0.15 5f: fall 58 ps typ
Xf1_n2 hold sel f1_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xf1_p1 f1_high f1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two in series as wp=0.45, inverter_delay wn=0.15 to 0.3 5f: rise 72 to 47 ps typ
Xf1_p2 hold sel_b f1_high vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above

* drive the hold node from f2 while sel is low
Xf2_n1 f2_low f2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series as wn=0.15, inverter_delay wn=0.15 5f: fall 58 ps typ
Xf2_n2 hold sel_b f2_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xf2_p1 f2_high f2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two in series as wp=0.45, inverter_delay wn=0.15 to 0.3 5f: rise 72 to 47 ps typ
Xf2_p2 hold sel f2_high vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above

* buffer dout, keep the hold node while sel_b catches up with sel
Xdout_n dout hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 5f: fall 51 ps typ
Xdout_p dout hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverter_delay wn=0.3 5f: rise 47 ps typ
Xkeep_n hold dout vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gmid_nmos L=1.0 vgs=1.2: 126 uA/um, 19 uA against 77 uA of the f pull-up
Xkeep_p hold dout vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gmid_pmos L=0.5 vgs=1.2: 49 uA/um, 7 uA against 56 uA of the f pull-down
.ends rx_mux
