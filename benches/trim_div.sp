Trim divider: tap against the sampled midpoint in trim mode
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock through the kit buffer, references through the line's resistance
Vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Xbc clk clk_src vdd 0 sg13g2_buf_8
Vr1 r1_src 0 0.3
Rr1 r1_src r1 30
Vr0 r0_src 0 0
Rr0 r0_src r0 30

* trim mode throughout, through a kit buffer as from the trim register
Vtm tm_src 0 {vdd}
Xbtm tm tm_src vdd 0 sg13g2_buf_1
Vcode code 0 0

* receiver in trim mode: both samplers on the tap, both sense amplifiers running
Xclk clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd 0 clkgen
Vleg r1 r1div 0
Xdiv r1div r0 tap tm trk1_tap trk2_tap vdiv 0 trim_div
Xs1 rx r1 r0 tap trk1_line trk1_tap trk1 shr1 hd1 h11 h01 0 sampler
Xa1 hd1 h11 h01 ev1 xp1 xn1 q1 vdd 0 strongarm
Xt1 xp1 xn1 code code code code code vdd 0 trim_caps
Xs2 rx r1 r0 tap trk2_line trk2_tap trk2 shr2 hd2 h12 h02 0 sampler
Xa2 hd2 h12 h02 ev2 xp2 xn2 q2 vdd 0 strongarm
Xt2 xp2 xn2 code code code code code vdd 0 trim_caps
Cq1 q1 0 3f
Cq2 q2 0 3f

* the same receiver with its line at the exact midpoint of the references, for the reference vd
Vtmr tmr 0 0
Vrx rx_src 0 0.15
Rrx rx_src rx 30
Xclkr clk tmr rtrk1 rtrk1_line rtrk1_tap rshr1 rev1 rtrk2 rtrk2_line rtrk2_tap rshr2 rev2 rsel vdd 0 clkgen
Xsr1 rx r1 r0 rtap rtrk1_line rtrk1_tap rtrk1 rshr1 rhd1 rh11 rh01 0 sampler
Xar1 rhd1 rh11 rh01 rev1 rxp1 rxn1 rq1 vdd 0 strongarm
Xtr1 rxp1 rxn1 code code code code code vdd 0 trim_caps
Xsr2 rx r1 r0 rtap rtrk2_line rtrk2_tap rtrk2 rshr2 rhd2 rh12 rh02 0 sampler
Xar2 rhd2 rh12 rh02 rev2 rxp2 rxn2 rq2 vdd 0 strongarm
Xtr2 rxp2 rxn2 code code code code code vdd 0 trim_caps
Crq1 rq1 0 3f
Crq2 rq2 0 3f
Rtap rtap 0 1G

.option rshunt=1e12

* Start the hold nodes that the operating point leaves floating where tracking would leave them.
.ic v(hd1)=0.15 v(h11)=0.3 v(h01)=0 v(hd2)=0.15 v(h12)=0.3 v(h02)=0
+ v(rhd1)=0.15 v(rh11)=0.3 v(rh01)=0 v(rhd2)=0.15 v(rh12)=0.3 v(rh02)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(tap) i(vleg) v(ev1) v(shr1) v(hd1) v(h11) v(h01) v(rev1) v(rshr1) v(rhd1) v(rh11) v(rh01)
+ v(ev2) v(hd2) v(h12) v(h02) v(rev2) v(rhd2) v(rh12) v(rh02)
tran 20p 400n
wrdata trim_div.txt v(vdd) v(tap) i(vleg) v(ev1) v(shr1) v(hd1) v(h11) v(h01) v(rev1) v(rshr1) v(rhd1) v(rh11) v(rh01) v(ev2) v(hd2) v(h12) v(h02) v(rev2) v(rhd2) v(rh12) v(rh02)
echo "trim_div_done = 1"
.endc
.end
