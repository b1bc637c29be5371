* Bus load: the reference samplers of the other 63 receivers

* Bank 1 of every receiver tracks while the clock is high and bank 2 while it is low. A bank opens
* one gate after its clock edge and reconnects a delay gate later, and the share pulse starts when
* the bank has opened, as in the receivers' own clock generators. The scaled switches need the
* drive of 63 clock generators, hence the wide buffers.
.subckt busload r1 r0 clock trk1 trk2 shr1 shr2 vdd vss
Xlate late clock vdd vss sg13g2_dlygate4sd1_1
Xphase1 phase1 clock late vdd vss sg13g2_and2_2
Xphase2 phase2 clock late vdd vss sg13g2_nor2_2
Xtrack1a trk1 phase1 vdd vss sg13g2_buf_16
Xtrack1b trk1 phase1 vdd vss sg13g2_buf_16
Xtrack1c trk1 phase1 vdd vss sg13g2_buf_16
Xtrack1d trk1 phase1 vdd vss sg13g2_buf_16
Xtrack2a trk2 phase2 vdd vss sg13g2_buf_16
Xtrack2b trk2 phase2 vdd vss sg13g2_buf_16
Xtrack2c trk2 phase2 vdd vss sg13g2_buf_16
Xtrack2d trk2 phase2 vdd vss sg13g2_buf_16
Xopen1 open1 trk1 vdd vss sg13g2_dlygate4sd2_1
Xclosed1 closed1 open1 vdd vss sg13g2_inv_1
Xpulse1 pulse1 trk1 closed1 vdd vss sg13g2_nor2_2
Xshare1 shr1 pulse1 vdd vss sg13g2_buf_16
Xopen2 open2 trk2 vdd vss sg13g2_dlygate4sd2_1
Xclosed2 closed2 open2 vdd vss sg13g2_inv_1
Xpulse2 pulse2 trk2 closed2 vdd vss sg13g2_nor2_2
Xshare2 shr2 pulse2 vdd vss sg13g2_buf_16
Xbus1 r1 r0 trk1 shr1 vss refload
Xbus2 r1 r0 trk2 shr2 vss refload
.ends busload
