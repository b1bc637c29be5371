* Receiver clock generator
.subckt clkgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd vss

* invert clock, drive select
Xclk_b_n clk_b clk vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; inverter_delay wn=1.2 10f: fall 35 ps typ
Xclk_b_p clk_b clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; inverter_delay wn=1.2 10f: rise 34 ps typ
Xsel_n sel clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 10f: fall 79 ps typ
Xsel_p sel clk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverter_delay wn=0.3 10f: rise 73 ps typ

* complement trim mode
Xtm_b_n tm_b tm vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15, static
Xtm_b_p tm_b tm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15, static

* Sense amplifier 1 opens one inverter after the falling clk edge, since its phase is clk_b.
* trk_line and trk_tap take the phase through their own gates so that all switches open together.
* gate samplers 1
Xtrk1_n1 trk1 clk_b vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; between inverter_delay wn=0.6 and 1.2 at 10f: fall 51 and 35 ps typ
Xtrk1_n2 trk1 ev1 vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above
Xtrk1_p1 trk1_mid clk_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; two in series as wp=0.6, inverter_delay wn=0.3 10f: rise 73 ps typ
Xtrk1_p2 trk1 ev1 trk1_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
Xline1_n1 trk1_line tm vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; static
Xline1_n2 trk1_line clk_b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; between inverter_delay wn=0.3 and 0.6 at 5f: fall 51 and 37 ps typ
Xline1_n3 trk1_line ev1 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as above
Xline1_p1 trk1_line_mid1 tm vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; static, wide to leave the stack to the two below
Xline1_p2 trk1_line_mid2 clk_b trk1_line_mid1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack as wp=0.25, inverter_delay wn=0.15 5f: rise 72 ps typ
Xline1_p3 trk1_line ev1 trk1_line_mid2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
Xtap1_n1 trk1_tap tm_b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; static
Xtap1_n2 trk1_tap clk_b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; between inverter_delay wn=0.3 and 0.6 at 5f: fall 51 and 37 ps typ
Xtap1_n3 trk1_tap ev1 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as above
Xtap1_p1 trk1_tap_mid1 tm_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; static, wide to leave the stack to the two below
Xtap1_p2 trk1_tap_mid2 clk_b trk1_tap_mid1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack as wp=0.25, inverter_delay wn=0.15 5f: rise 72 ps typ
Xtap1_p3 trk1_tap ev1 trk1_tap_mid2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above

* delay trk1
Xdelay1_1_n trk1_delay1 trk1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ, 27 fast_hot
Xdelay1_1_p trk1_delay1 trk1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ, 31 fast_hot
Xdelay1_2_n trk1_delay2 trk1_delay1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ, 27 fast_hot
Xdelay1_2_p trk1_delay2 trk1_delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ, 31 fast_hot
Xdelay1_3_n trk1_delay3 trk1_delay2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ, 27 fast_hot
Xdelay1_3_p trk1_delay3 trk1_delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ, 31 fast_hot

* The last delay tap ends the share pulse through one gate and starts the evaluation through two,
* so ev rises only after shr has fallen.
* pulse share switch 1
Xshr1_n1 shr1 trk1_delay3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 5f: fall 51 ps typ
Xshr1_n2 shr1 trk1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xshr1_p1 shr1_mid trk1_delay3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two in series as wp=0.45, inverter_delay wn=0.15 to 0.3 5f: rise 72 to 47 ps typ
Xshr1_p2 shr1 trk1 shr1_mid vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above

* start and reset evaluation 1
Xev1_b_n1 ev1_b_mid clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series as wn=0.15, inverter_delay wn=0.15 2f: fall 35 ps typ
Xev1_b_n2 ev1_b trk1_delay3 ev1_b_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xev1_b_p1 ev1_b clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ
Xev1_b_p2 ev1_b trk1_delay3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xev1_n ev1 ev1_b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; between inverter_delay wn=0.3 and 0.6 at 20f: fall 134 and 79 ps typ
Xev1_p ev1 ev1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; inverter_delay wn=0.6 10f to 20f: rise 47 to 74 ps typ

* gate samplers 2
Xtrk2_n1 trk2 clk vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; between inverter_delay wn=0.6 and 1.2 at 10f: fall 51 and 35 ps typ
Xtrk2_n2 trk2 ev2 vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above
Xtrk2_p1 trk2_mid clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; two in series as wp=0.6, inverter_delay wn=0.3 10f: rise 73 ps typ
Xtrk2_p2 trk2 ev2 trk2_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
Xline2_n1 trk2_line tm vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; static
Xline2_n2 trk2_line clk vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; between inverter_delay wn=0.3 and 0.6 at 5f: fall 51 and 37 ps typ
Xline2_n3 trk2_line ev2 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as above
Xline2_p1 trk2_line_mid1 tm vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; static, wide to leave the stack to the two below
Xline2_p2 trk2_line_mid2 clk trk2_line_mid1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack as wp=0.25, inverter_delay wn=0.15 5f: rise 72 ps typ
Xline2_p3 trk2_line ev2 trk2_line_mid2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
Xtap2_n1 trk2_tap tm_b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; static
Xtap2_n2 trk2_tap clk vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; between inverter_delay wn=0.3 and 0.6 at 5f: fall 51 and 37 ps typ
Xtap2_n3 trk2_tap ev2 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as above
Xtap2_p1 trk2_tap_mid1 tm_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; static, wide to leave the stack to the two below
Xtap2_p2 trk2_tap_mid2 clk trk2_tap_mid1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack as wp=0.25, inverter_delay wn=0.15 5f: rise 72 ps typ
Xtap2_p3 trk2_tap ev2 trk2_tap_mid2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above

* delay trk2
Xdelay2_1_n trk2_delay1 trk2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ, 27 fast_hot
Xdelay2_1_p trk2_delay1 trk2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ, 31 fast_hot
Xdelay2_2_n trk2_delay2 trk2_delay1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ, 27 fast_hot
Xdelay2_2_p trk2_delay2 trk2_delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ, 31 fast_hot
Xdelay2_3_n trk2_delay3 trk2_delay2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; inverter_delay wn=0.15 2f: fall 35 ps typ, 27 fast_hot
Xdelay2_3_p trk2_delay3 trk2_delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ, 31 fast_hot

* pulse share switch 2
Xshr2_n1 shr2 trk2_delay3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.3 5f: fall 51 ps typ
Xshr2_n2 shr2 trk2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xshr2_p1 shr2_mid trk2_delay3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two in series as wp=0.45, inverter_delay wn=0.15 to 0.3 5f: rise 72 to 47 ps typ
Xshr2_p2 shr2 trk2 shr2_mid vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as above

* start and reset evaluation 2
Xev2_b_n1 ev2_b_mid clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series as wn=0.15, inverter_delay wn=0.15 2f: fall 35 ps typ
Xev2_b_n2 ev2_b trk2_delay3 ev2_b_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xev2_b_p1 ev2_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter_delay wn=0.15 2f: rise 42 ps typ
Xev2_b_p2 ev2_b trk2_delay3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
Xev2_n ev2 ev2_b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; between inverter_delay wn=0.3 and 0.6 at 20f: fall 134 and 79 ps typ
Xev2_p ev2 ev2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; inverter_delay wn=0.6 10f to 20f: rise 47 to 74 ps typ
.ends clkgen
