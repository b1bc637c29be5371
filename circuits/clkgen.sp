* Receiver clock generator
.subckt clkgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd vss

* invert clock, drive select
Xclk_b_n clk_b clk vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; inverter_delay wn=1.2 into 13 fF
Xclk_b_p clk_b clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xsel_n sel clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 into the mux select
Xsel_p sel clk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Late copies of the clock end each evaluation a few stages after its clk edge, which gives
* the evaluation window the time that sampling and sharing take at its start. Half 2 samples one
* stage later than half 1, so its copy is one stage later too.
Xclk_late_1_n clk_late_1 clk_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f, about 30 ps a stage at typ
Xclk_late_1_p clk_late_1 clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_late_2_n clk_late_2 clk_late_1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_late_2_p clk_late_2 clk_late_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_late_3_n clk_late_3 clk_late_2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_late_3_p clk_late_3 clk_late_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_late_4_n clk_late_4 clk_late_3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_late_4_p clk_late_4 clk_late_3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_late_5_n clk_late clk_late_4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_late_5_p clk_late clk_late_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_b_late_1_n clk_b_late_1 clk_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_b_late_1_p clk_b_late_1 clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_b_late_2_n clk_b_late_2 clk_b_late_1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_b_late_2_p clk_b_late_2 clk_b_late_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_b_late_3_n clk_b_late_3 clk_b_late_2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_b_late_3_p clk_b_late_3 clk_b_late_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_b_late_4_n clk_b_late_4 clk_b_late_3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_b_late_4_p clk_b_late_4 clk_b_late_3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_b_late_5_n clk_b_late_5 clk_b_late_4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_b_late_5_p clk_b_late_5 clk_b_late_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclk_b_late_6_n clk_b_late clk_b_late_5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclk_b_late_6_p clk_b_late clk_b_late_5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* complement trim mode
Xtm_b_n tm_b tm vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; static
Xtm_b_p tm_b tm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Each switch phase is the inverse of a NAND of the clock phase, the end of reset and its own
* enable, all of one size and load, so that the reference, line and tap switches open together
* with one slope. The enable never switches, and trk has its enable tied high.

* gate samplers 1 while clk is high, once the reset after ev1 has run its course
Xtrk1_b_p1 trk1_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter_delay wn=0.3 into 10 fF, the sampling edge
Xtrk1_b_p2 trk1_b ready1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk1_b_p3 trk1_b vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk1_b_n1 trk1_b clk trk1_b_m1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; three in series as wn=0.3, the start of tracking
Xtrk1_b_n2 trk1_b_m1 ready1 trk1_b_m2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_b_n3 trk1_b_m2 vdd vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_n trk1 trk1_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; inverter_delay wn=1.2 into two switch gates and wire, 21 fF
Xtrk1_p trk1 trk1_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xtrk1_line_b_p1 trk1_line_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtrk1_line_b_p2 trk1_line_b ready1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk1_line_b_p3 trk1_line_b tm_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk1_line_b_n1 trk1_line_b clk trk1_line_b_m1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_line_b_n2 trk1_line_b_m1 ready1 trk1_line_b_m2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_line_b_n3 trk1_line_b_m2 tm_b vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_line_n trk1_line trk1_line_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrk1_line_p trk1_line trk1_line_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xtrk1_tap_b_p1 trk1_tap_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtrk1_tap_b_p2 trk1_tap_b ready1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk1_tap_b_p3 trk1_tap_b tm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk1_tap_b_n1 trk1_tap_b clk trk1_tap_b_m1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_tap_b_n2 trk1_tap_b_m1 ready1 trk1_tap_b_m2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_tap_b_n3 trk1_tap_b_m2 tm vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk1_tap_n trk1_tap trk1_tap_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrk1_tap_p trk1_tap trk1_tap_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* delay the sampling edge 1, taken before the heavily loaded output
Xd1_1_n d1_1 trk1_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f
Xd1_1_p d1_1 trk1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd1_2_n d1_2 d1_1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd1_2_p d1_2 d1_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd1_3_n d1_3 d1_2 vss vss sg13_lv_nmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, to stretch the share pulse
Xd1_3_p d1_3 d1_2 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd1_4_n d1_4 d1_3 vss vss sg13_lv_nmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd1_4_p d1_4 d1_3 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd1_5_n d1_5 d1_4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd1_5_p d1_5 d1_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd1_6_n d1_6 d1_5 vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, so that ev starts well after share ends
Xd1_6_p d1_6 d1_5 vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd1_7_n d1_7 d1_6 vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd1_7_p d1_7 d1_6 vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The share pulse runs from the second tap rising to the fifth falling, and ev1 starts when
* the seventh falls. The inverter after the NAND gives shr a full swing at slow_cold.
* pulse share switch 1
Xshr1_b_p1 shr1_b d1_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverter_delay wn=0.3
Xshr1_b_p2 shr1_b d1_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xshr1_b_n1 shr1_b d1_2 shr1_b_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two in series as wn=0.3
Xshr1_b_n2 shr1_b_m d1_5 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xshr1_n shr1 shr1_b vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; inverter_delay wn=0.9 into both share gates and wire, about 12 fF (9.4 fF of gates by gmid_nmos L=0.13)
Xshr1_p shr1 shr1_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* evaluate 1 until shortly after the next rising clk edge
Xev1_n1 ev1 clk_late vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; inverter_delay wn=0.45 5f
Xev1_n2 ev1 d1_7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xev1_p1 ev1_m d1_7 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two in series as wp=0.45
Xev1_p2 ev1 clk_late ev1_m vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* hold off the samplers 1 while the sense amplifier resets
Xe1_1_n ready1 ev1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; with the NAND and output inverter, the time the sense amplifier has to reset
Xe1_1_p ready1 ev1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate samplers 2 while clk_b is high, once the reset after ev2 has run its course
Xtrk2_b_p1 trk2_b clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtrk2_b_p2 trk2_b ready2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk2_b_p3 trk2_b vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk2_b_n1 trk2_b clk_b trk2_b_m1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_b_n2 trk2_b_m1 ready2 trk2_b_m2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_b_n3 trk2_b_m2 vdd vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_n trk2 trk2_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrk2_p trk2 trk2_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xtrk2_line_b_p1 trk2_line_b clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtrk2_line_b_p2 trk2_line_b ready2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk2_line_b_p3 trk2_line_b tm_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk2_line_b_n1 trk2_line_b clk_b trk2_line_b_m1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_line_b_n2 trk2_line_b_m1 ready2 trk2_line_b_m2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_line_b_n3 trk2_line_b_m2 tm_b vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_line_n trk2_line trk2_line_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrk2_line_p trk2_line trk2_line_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xtrk2_tap_b_p1 trk2_tap_b clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtrk2_tap_b_p2 trk2_tap_b ready2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk2_tap_b_p3 trk2_tap_b tm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrk2_tap_b_n1 trk2_tap_b clk_b trk2_tap_b_m1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_tap_b_n2 trk2_tap_b_m1 ready2 trk2_tap_b_m2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_tap_b_n3 trk2_tap_b_m2 tm vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xtrk2_tap_n trk2_tap trk2_tap_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrk2_tap_p trk2_tap trk2_tap_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* delay the sampling edge 2, taken before the heavily loaded output
Xd2_1_n d2_1 trk2_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd2_1_p d2_1 trk2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd2_2_n d2_2 d2_1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd2_2_p d2_2 d2_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd2_3_n d2_3 d2_2 vss vss sg13_lv_nmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd2_3_p d2_3 d2_2 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd2_4_n d2_4 d2_3 vss vss sg13_lv_nmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd2_4_p d2_4 d2_3 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd2_5_n d2_5 d2_4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd2_5_p d2_5 d2_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd2_6_n d2_6 d2_5 vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd2_6_p d2_6 d2_5 vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd2_7_n d2_7 d2_6 vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xd2_7_p d2_7 d2_6 vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pulse share switch 2
Xshr2_b_p1 shr2_b d2_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xshr2_b_p2 shr2_b d2_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xshr2_b_n1 shr2_b d2_2 shr2_b_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xshr2_b_n2 shr2_b_m d2_5 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xshr2_n shr2 shr2_b vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xshr2_p shr2 shr2_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* evaluate 2 until shortly after the next falling clk edge
Xev2_n1 ev2 clk_b_late vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xev2_n2 ev2 d2_7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xev2_p1 ev2_m d2_7 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xev2_p2 ev2 clk_b_late ev2_m vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* hold off the samplers 2 while the sense amplifier resets
Xe2_1_n ready2 ev2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xe2_1_p ready2 ev2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
Cwclk_b clk_b vss 2f
Cwsel sel vss 2f
Cwtm_b tm_b vss 1f
Cwtrk1 trk1 vss 3f
Cwline1 trk1_line vss 3f
Cwtap1 trk1_tap vss 3f
Cwshr1 shr1 vss 2f
Cwev1 ev1 vss 2f
Cwready1 ready1 vss 1f
Cwtrk2 trk2 vss 3f
Cwline2 trk2_line vss 3f
Cwtap2 trk2_tap vss 3f
Cwshr2 shr2 vss 2f
Cwev2 ev2 vss 2f
Cwready2 ready2 vss 1f
.ends clkgen
