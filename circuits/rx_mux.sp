* Receiver output mux and latch
.subckt rx_mux q1 q2 sel dout vdd vss

* delay select
Xsel_b_n sel_b sel vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ
Xsel_b_p sel_b sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ
Xsel_late_n sel_late sel_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ
Xsel_late_p sel_late sel_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ

* The two passes never overlap: each closes on the first select edge and opens only after sel_late,
* and the hold node keeps dout during the gap.
* enable q1 while sel and sel_late are high
Xpass1_b_n1 pass1_b_mid sel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series as wn=0.15, inverter_delay wn=0.15 2f: fall 35 ps typ
Xpass1_b_n2 pass1_b sel_late pass1_b_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xpass1_b_p1 pass1_b sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ
Xpass1_b_p2 pass1_b sel_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xpass1_n pass1 pass1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 2f: fall 34 ps typ
Xpass1_p pass1 pass1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverter_delay wn=0.3 2f: rise 32 ps typ

* enable q2 while both are low
Xpass2_n1 pass2 sel vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ
Xpass2_n2 pass2 sel_late vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as above
Xpass2_p1 pass2_mid sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two in series as wp=0.3, inverter_delay wn=0.15 2f: rise 42 ps typ
Xpass2_p2 pass2 sel_late pass2_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
Xpass2_b_n pass2_b pass2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 2f: fall 34 ps typ
Xpass2_b_p pass2_b pass2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverter_delay wn=0.3 2f: rise 32 ps typ

* drive the hold node from q1
Xq1_n1 q1_low q1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series as wn=0.15, inverter_delay wn=0.15 2f: fall 35 ps typ
Xq1_n2 hold pass1 q1_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xq1_p1 q1_high q1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two in series as wp=0.45, inverter_delay wn=0.15 to 0.3 2f: rise 42 to 32 ps typ
Xq1_p2 hold pass1_b q1_high vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above

* drive the hold node from q2
Xq2_n1 q2_low q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series as wn=0.15, inverter_delay wn=0.15 2f: fall 35 ps typ
Xq2_n2 hold pass2 q2_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xq2_p1 q2_high q2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two in series as wp=0.45, inverter_delay wn=0.15 to 0.3 2f: rise 42 to 32 ps typ
Xq2_p2 hold pass2_b q2_high vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above

* buffer dout, keep the hold node
Xdout_n dout hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 5f: fall 51 ps typ
Xdout_p dout hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverter_delay wn=0.3 5f: rise 47 ps typ
Xkeep_n hold dout vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gmid_nmos L=1.0 vgs=1.2: 126 uA/um, 19 uA against 77 uA of the q pull-up
Xkeep_p hold dout vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gmid_pmos L=0.5 vgs=1.2: 49 uA/um, 7 uA against 56 uA of the q pull-down
.ends rx_mux
