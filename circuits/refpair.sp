* Reference line pair
.subckt refpair r1 r0 vdd vss

* The hold capacitors of 64 receivers take about 0.6 pC from r1 every bit, some 450 uA that only the
* keepers of the drivers supply, because the edge pull-ups stay latched off with the inputs tied high.
* A keeper gives 0.14 mS at slow_cold (keeper sweep in refpair-sag-and-margin.md), so 48 of them
* hold the loaded level near 0.25 V there and settle the step from idle within about 50 ns. Fewer
* keepers each carry more current, which leaves their sensor nodes to a diode load in weak inversion,
* and the line then takes microseconds to recover.
* The 48 drivers are drawn as copies of the data driver. Their inputs and outputs are common, so
* every copy sits at the same node voltages, and they are simulated as one instance whose devices
* each carry m=48.
* one reference
Xone vdd near1 vdd vss vtdrv mult=48

* The 60 pF here, with the 14 pF of the drivers' own output capacitors, sets the dominant pole of the
* shared loop. With 30 pF the idle loop crossed over at 33 MHz at slow_cold, close to the keepers'
* internal pole, and r1 undershot by 9 mV after the bus started.
* near-end decoupling
XCnear1 near1 vss cap_cmim w=81.65u l=81.65u
XCnear2 near1 vss cap_cmim w=81.65u l=81.65u
XCnear3 near1 vss cap_cmim w=81.65u l=81.65u
XCnear4 near1 vss cap_cmim w=81.65u l=81.65u
XCnear5 near1 vss cap_cmim w=81.65u l=81.65u
XCnear6 near1 vss cap_cmim w=81.65u l=81.65u
Xline1 near1 r1 line

* Bleed r1 so that the keepers always conduct and the holding loop can also pull the line down. With
* 1.2 um the idle keepers ran so far into weak inversion that their internal pole came near the
* crossover, and the idle loop kept 54 deg at slow_cold.
XMbleed r1 vdd vss vss sg13_lv_nmos w=4.8u l=10u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; 49 uA at 0.33 V at typ, about 1 uA an idle keeper

* The pull-downs of eight drivers return r0 after the hold capacitors have shared it up.
* zero reference
Xzero vss near0 vdd vss vtdrv mult=8
Xline0 near0 r0 line
.ends refpair
