* 5 mm TopMetal2 line, pi-3 ladder
* Per-millimetre R and C come from the corner (line_r_mm at 27 C, line_c_mm).
* The capacitance returns to ground, since the shields and substrate are at vss.
.subckt line near far
.param rtot={5 * line_r_mm} ctot={5 * line_c_mm}

* three pi sections
Cn near 0 {ctot / 6}
R1 near m1 {rtot / 3} tc1=3.8e-3
C1 m1 0 {ctot / 3}
R2 m1 m2 {rtot / 3} tc1=3.8e-3
C2 m2 0 {ctot / 3}
R3 m2 far {rtot / 3} tc1=3.8e-3
Cf far 0 {ctot / 6}
.ends line
