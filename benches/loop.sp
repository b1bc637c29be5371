* Holding loops of the data driver and the one reference
.include $ROOT/circuits/refpair.sp

* supplies
Vdd vdd 0 {vdd}
Vtrim trim 0 {vdd}

* The 64 receivers take C x (r1 - r0)/2 from r1 and give it to r0 every bit, so they load the pair
* like 2 T / C = 610 Ohm between r1 and r0 (T = 1.25 ns, C = 64 x 64 fF).
* reference pairs with the bus load, each closed and killed
XAclosed a1closed a0closed vdd 0 refpair
XAkilled a1killed a0killed vdd 0 refpair
XRAclosed a1closed a0closed 0 rppd w=2e-6 l=4.3e-6
XRAkilled a1killed a0killed 0 rppd w=2e-6 l=4.3e-6

* the same with the trim divider
XBclosed b1closed b0closed vdd 0 refpair
XBkilled b1killed b0killed vdd 0 refpair
XRBclosed b1closed b0closed 0 rppd w=2e-6 l=4.3e-6
XRBkilled b1killed b0killed 0 rppd w=2e-6 l=4.3e-6
XDBclosed b1closed b0closed tapbclosed trim vdd vdd vdd 0 trim_div
XDBkilled b1killed b0killed tapbkilled trim vdd vdd vdd 0 trim_div

* idle pairs, with the bleed alone, without and with the trim divider
XCclosed c1closed c0closed vdd 0 refpair
XCkilled c1killed c0killed vdd 0 refpair
XDclosed d1closed d0closed vdd 0 refpair
XDkilled d1killed d0killed vdd 0 refpair
XDDclosed d1closed d0closed tapdclosed trim vdd vdd vdd 0 trim_div
XDDkilled d1killed d0killed tapdkilled trim vdd vdd vdd 0 trim_div

* Data drivers holding a one, with a bank of the far-end samplers tracking and 2, 10 and 30 uA
* drawn at the far end, which spans the keeper currents seen while a frame restores bank kicks.
* data drivers
XE1closed trim e1nclosed vdd 0 vtdrv
XE1killed trim e1nkilled vdd 0 vtdrv
XL1closed e1nclosed e1closed line
XL1killed e1nkilled e1killed line
XE2closed trim e2nclosed vdd 0 vtdrv
XE2killed trim e2nkilled vdd 0 vtdrv
XL2closed e2nclosed e2closed line
XL2killed e2nkilled e2killed line
XE3closed trim e3nclosed vdd 0 vtdrv
XE3killed trim e3nkilled vdd 0 vtdrv
XL3closed e3nclosed e3closed line
XL3killed e3nkilled e3killed line
XS1closed e1closed trim h1closed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS1killed e1killed trim h1killed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS2closed e2closed trim h2closed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS2killed e2killed trim h2killed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS3closed e3closed trim h3closed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XS3killed e3killed trim h3killed 0 sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XH1closed h1closed 0 cap_cmim w=6.47u l=6.47u
XH1closedb h1closed 0 cap_cmim w=6.47u l=6.47u
XH1killed h1killed 0 cap_cmim w=6.47u l=6.47u
XH1killedb h1killed 0 cap_cmim w=6.47u l=6.47u
XH2closed h2closed 0 cap_cmim w=6.47u l=6.47u
XH2closedb h2closed 0 cap_cmim w=6.47u l=6.47u
XH2killed h2killed 0 cap_cmim w=6.47u l=6.47u
XH2killedb h2killed 0 cap_cmim w=6.47u l=6.47u
XH3closed h3closed 0 cap_cmim w=6.47u l=6.47u
XH3closedb h3closed 0 cap_cmim w=6.47u l=6.47u
XH3killed h3killed 0 cap_cmim w=6.47u l=6.47u
XH3killedb h3killed 0 cap_cmim w=6.47u l=6.47u
XR1closed e1closed 0 0 rhigh w=0.5e-6 l=55e-6
XR1killed e1killed 0 0 rhigh w=0.5e-6 l=55e-6
XR2closed e2closed 0 0 rhigh w=0.5e-6 l=11e-6
XR2killed e2killed 0 0 rhigh w=0.5e-6 l=11e-6
XR3closed e3closed 0 0 rhigh w=1e-6 l=7.4e-6
XR3killed e3killed 0 0 rhigh w=1e-6 l=7.4e-6

* kill every loop by grounding both sensor nodes for ac
Cka1 xakilled.xone1.fb 0 1
Cka1k xakilled.xone1.kfb 0 1
Cka2 xakilled.xone2.fb 0 1
Cka2k xakilled.xone2.kfb 0 1
Cka3 xakilled.xone3.fb 0 1
Cka3k xakilled.xone3.kfb 0 1
Cka4 xakilled.xone4.fb 0 1
Cka4k xakilled.xone4.kfb 0 1
Cka5 xakilled.xone5.fb 0 1
Cka5k xakilled.xone5.kfb 0 1
Cka6 xakilled.xone6.fb 0 1
Cka6k xakilled.xone6.kfb 0 1
Cka7 xakilled.xone7.fb 0 1
Cka7k xakilled.xone7.kfb 0 1
Cka8 xakilled.xone8.fb 0 1
Cka8k xakilled.xone8.kfb 0 1
Cka9 xakilled.xone9.fb 0 1
Cka9k xakilled.xone9.kfb 0 1
Cka10 xakilled.xone10.fb 0 1
Cka10k xakilled.xone10.kfb 0 1
Cka11 xakilled.xone11.fb 0 1
Cka11k xakilled.xone11.kfb 0 1
Cka12 xakilled.xone12.fb 0 1
Cka12k xakilled.xone12.kfb 0 1
Cka13 xakilled.xone13.fb 0 1
Cka13k xakilled.xone13.kfb 0 1
Cka14 xakilled.xone14.fb 0 1
Cka14k xakilled.xone14.kfb 0 1
Cka15 xakilled.xone15.fb 0 1
Cka15k xakilled.xone15.kfb 0 1
Cka16 xakilled.xone16.fb 0 1
Cka16k xakilled.xone16.kfb 0 1
Cka17 xakilled.xone17.fb 0 1
Cka17k xakilled.xone17.kfb 0 1
Cka18 xakilled.xone18.fb 0 1
Cka18k xakilled.xone18.kfb 0 1
Cka19 xakilled.xone19.fb 0 1
Cka19k xakilled.xone19.kfb 0 1
Cka20 xakilled.xone20.fb 0 1
Cka20k xakilled.xone20.kfb 0 1
Cka21 xakilled.xone21.fb 0 1
Cka21k xakilled.xone21.kfb 0 1
Cka22 xakilled.xone22.fb 0 1
Cka22k xakilled.xone22.kfb 0 1
Cka23 xakilled.xone23.fb 0 1
Cka23k xakilled.xone23.kfb 0 1
Cka24 xakilled.xone24.fb 0 1
Cka24k xakilled.xone24.kfb 0 1
Cka25 xakilled.xone25.fb 0 1
Cka25k xakilled.xone25.kfb 0 1
Cka26 xakilled.xone26.fb 0 1
Cka26k xakilled.xone26.kfb 0 1
Cka27 xakilled.xone27.fb 0 1
Cka27k xakilled.xone27.kfb 0 1
Cka28 xakilled.xone28.fb 0 1
Cka28k xakilled.xone28.kfb 0 1
Cka29 xakilled.xone29.fb 0 1
Cka29k xakilled.xone29.kfb 0 1
Cka30 xakilled.xone30.fb 0 1
Cka30k xakilled.xone30.kfb 0 1
Cka31 xakilled.xone31.fb 0 1
Cka31k xakilled.xone31.kfb 0 1
Cka32 xakilled.xone32.fb 0 1
Cka32k xakilled.xone32.kfb 0 1
Cka33 xakilled.xone33.fb 0 1
Cka33k xakilled.xone33.kfb 0 1
Cka34 xakilled.xone34.fb 0 1
Cka34k xakilled.xone34.kfb 0 1
Cka35 xakilled.xone35.fb 0 1
Cka35k xakilled.xone35.kfb 0 1
Cka36 xakilled.xone36.fb 0 1
Cka36k xakilled.xone36.kfb 0 1
Cka37 xakilled.xone37.fb 0 1
Cka37k xakilled.xone37.kfb 0 1
Cka38 xakilled.xone38.fb 0 1
Cka38k xakilled.xone38.kfb 0 1
Cka39 xakilled.xone39.fb 0 1
Cka39k xakilled.xone39.kfb 0 1
Cka40 xakilled.xone40.fb 0 1
Cka40k xakilled.xone40.kfb 0 1
Cka41 xakilled.xone41.fb 0 1
Cka41k xakilled.xone41.kfb 0 1
Cka42 xakilled.xone42.fb 0 1
Cka42k xakilled.xone42.kfb 0 1
Cka43 xakilled.xone43.fb 0 1
Cka43k xakilled.xone43.kfb 0 1
Cka44 xakilled.xone44.fb 0 1
Cka44k xakilled.xone44.kfb 0 1
Cka45 xakilled.xone45.fb 0 1
Cka45k xakilled.xone45.kfb 0 1
Cka46 xakilled.xone46.fb 0 1
Cka46k xakilled.xone46.kfb 0 1
Cka47 xakilled.xone47.fb 0 1
Cka47k xakilled.xone47.kfb 0 1
Cka48 xakilled.xone48.fb 0 1
Cka48k xakilled.xone48.kfb 0 1
Ckb1 xbkilled.xone1.fb 0 1
Ckb1k xbkilled.xone1.kfb 0 1
Ckb2 xbkilled.xone2.fb 0 1
Ckb2k xbkilled.xone2.kfb 0 1
Ckb3 xbkilled.xone3.fb 0 1
Ckb3k xbkilled.xone3.kfb 0 1
Ckb4 xbkilled.xone4.fb 0 1
Ckb4k xbkilled.xone4.kfb 0 1
Ckb5 xbkilled.xone5.fb 0 1
Ckb5k xbkilled.xone5.kfb 0 1
Ckb6 xbkilled.xone6.fb 0 1
Ckb6k xbkilled.xone6.kfb 0 1
Ckb7 xbkilled.xone7.fb 0 1
Ckb7k xbkilled.xone7.kfb 0 1
Ckb8 xbkilled.xone8.fb 0 1
Ckb8k xbkilled.xone8.kfb 0 1
Ckb9 xbkilled.xone9.fb 0 1
Ckb9k xbkilled.xone9.kfb 0 1
Ckb10 xbkilled.xone10.fb 0 1
Ckb10k xbkilled.xone10.kfb 0 1
Ckb11 xbkilled.xone11.fb 0 1
Ckb11k xbkilled.xone11.kfb 0 1
Ckb12 xbkilled.xone12.fb 0 1
Ckb12k xbkilled.xone12.kfb 0 1
Ckb13 xbkilled.xone13.fb 0 1
Ckb13k xbkilled.xone13.kfb 0 1
Ckb14 xbkilled.xone14.fb 0 1
Ckb14k xbkilled.xone14.kfb 0 1
Ckb15 xbkilled.xone15.fb 0 1
Ckb15k xbkilled.xone15.kfb 0 1
Ckb16 xbkilled.xone16.fb 0 1
Ckb16k xbkilled.xone16.kfb 0 1
Ckb17 xbkilled.xone17.fb 0 1
Ckb17k xbkilled.xone17.kfb 0 1
Ckb18 xbkilled.xone18.fb 0 1
Ckb18k xbkilled.xone18.kfb 0 1
Ckb19 xbkilled.xone19.fb 0 1
Ckb19k xbkilled.xone19.kfb 0 1
Ckb20 xbkilled.xone20.fb 0 1
Ckb20k xbkilled.xone20.kfb 0 1
Ckb21 xbkilled.xone21.fb 0 1
Ckb21k xbkilled.xone21.kfb 0 1
Ckb22 xbkilled.xone22.fb 0 1
Ckb22k xbkilled.xone22.kfb 0 1
Ckb23 xbkilled.xone23.fb 0 1
Ckb23k xbkilled.xone23.kfb 0 1
Ckb24 xbkilled.xone24.fb 0 1
Ckb24k xbkilled.xone24.kfb 0 1
Ckb25 xbkilled.xone25.fb 0 1
Ckb25k xbkilled.xone25.kfb 0 1
Ckb26 xbkilled.xone26.fb 0 1
Ckb26k xbkilled.xone26.kfb 0 1
Ckb27 xbkilled.xone27.fb 0 1
Ckb27k xbkilled.xone27.kfb 0 1
Ckb28 xbkilled.xone28.fb 0 1
Ckb28k xbkilled.xone28.kfb 0 1
Ckb29 xbkilled.xone29.fb 0 1
Ckb29k xbkilled.xone29.kfb 0 1
Ckb30 xbkilled.xone30.fb 0 1
Ckb30k xbkilled.xone30.kfb 0 1
Ckb31 xbkilled.xone31.fb 0 1
Ckb31k xbkilled.xone31.kfb 0 1
Ckb32 xbkilled.xone32.fb 0 1
Ckb32k xbkilled.xone32.kfb 0 1
Ckb33 xbkilled.xone33.fb 0 1
Ckb33k xbkilled.xone33.kfb 0 1
Ckb34 xbkilled.xone34.fb 0 1
Ckb34k xbkilled.xone34.kfb 0 1
Ckb35 xbkilled.xone35.fb 0 1
Ckb35k xbkilled.xone35.kfb 0 1
Ckb36 xbkilled.xone36.fb 0 1
Ckb36k xbkilled.xone36.kfb 0 1
Ckb37 xbkilled.xone37.fb 0 1
Ckb37k xbkilled.xone37.kfb 0 1
Ckb38 xbkilled.xone38.fb 0 1
Ckb38k xbkilled.xone38.kfb 0 1
Ckb39 xbkilled.xone39.fb 0 1
Ckb39k xbkilled.xone39.kfb 0 1
Ckb40 xbkilled.xone40.fb 0 1
Ckb40k xbkilled.xone40.kfb 0 1
Ckb41 xbkilled.xone41.fb 0 1
Ckb41k xbkilled.xone41.kfb 0 1
Ckb42 xbkilled.xone42.fb 0 1
Ckb42k xbkilled.xone42.kfb 0 1
Ckb43 xbkilled.xone43.fb 0 1
Ckb43k xbkilled.xone43.kfb 0 1
Ckb44 xbkilled.xone44.fb 0 1
Ckb44k xbkilled.xone44.kfb 0 1
Ckb45 xbkilled.xone45.fb 0 1
Ckb45k xbkilled.xone45.kfb 0 1
Ckb46 xbkilled.xone46.fb 0 1
Ckb46k xbkilled.xone46.kfb 0 1
Ckb47 xbkilled.xone47.fb 0 1
Ckb47k xbkilled.xone47.kfb 0 1
Ckb48 xbkilled.xone48.fb 0 1
Ckb48k xbkilled.xone48.kfb 0 1
Ckc1 xckilled.xone1.fb 0 1
Ckc1k xckilled.xone1.kfb 0 1
Ckc2 xckilled.xone2.fb 0 1
Ckc2k xckilled.xone2.kfb 0 1
Ckc3 xckilled.xone3.fb 0 1
Ckc3k xckilled.xone3.kfb 0 1
Ckc4 xckilled.xone4.fb 0 1
Ckc4k xckilled.xone4.kfb 0 1
Ckc5 xckilled.xone5.fb 0 1
Ckc5k xckilled.xone5.kfb 0 1
Ckc6 xckilled.xone6.fb 0 1
Ckc6k xckilled.xone6.kfb 0 1
Ckc7 xckilled.xone7.fb 0 1
Ckc7k xckilled.xone7.kfb 0 1
Ckc8 xckilled.xone8.fb 0 1
Ckc8k xckilled.xone8.kfb 0 1
Ckc9 xckilled.xone9.fb 0 1
Ckc9k xckilled.xone9.kfb 0 1
Ckc10 xckilled.xone10.fb 0 1
Ckc10k xckilled.xone10.kfb 0 1
Ckc11 xckilled.xone11.fb 0 1
Ckc11k xckilled.xone11.kfb 0 1
Ckc12 xckilled.xone12.fb 0 1
Ckc12k xckilled.xone12.kfb 0 1
Ckc13 xckilled.xone13.fb 0 1
Ckc13k xckilled.xone13.kfb 0 1
Ckc14 xckilled.xone14.fb 0 1
Ckc14k xckilled.xone14.kfb 0 1
Ckc15 xckilled.xone15.fb 0 1
Ckc15k xckilled.xone15.kfb 0 1
Ckc16 xckilled.xone16.fb 0 1
Ckc16k xckilled.xone16.kfb 0 1
Ckc17 xckilled.xone17.fb 0 1
Ckc17k xckilled.xone17.kfb 0 1
Ckc18 xckilled.xone18.fb 0 1
Ckc18k xckilled.xone18.kfb 0 1
Ckc19 xckilled.xone19.fb 0 1
Ckc19k xckilled.xone19.kfb 0 1
Ckc20 xckilled.xone20.fb 0 1
Ckc20k xckilled.xone20.kfb 0 1
Ckc21 xckilled.xone21.fb 0 1
Ckc21k xckilled.xone21.kfb 0 1
Ckc22 xckilled.xone22.fb 0 1
Ckc22k xckilled.xone22.kfb 0 1
Ckc23 xckilled.xone23.fb 0 1
Ckc23k xckilled.xone23.kfb 0 1
Ckc24 xckilled.xone24.fb 0 1
Ckc24k xckilled.xone24.kfb 0 1
Ckc25 xckilled.xone25.fb 0 1
Ckc25k xckilled.xone25.kfb 0 1
Ckc26 xckilled.xone26.fb 0 1
Ckc26k xckilled.xone26.kfb 0 1
Ckc27 xckilled.xone27.fb 0 1
Ckc27k xckilled.xone27.kfb 0 1
Ckc28 xckilled.xone28.fb 0 1
Ckc28k xckilled.xone28.kfb 0 1
Ckc29 xckilled.xone29.fb 0 1
Ckc29k xckilled.xone29.kfb 0 1
Ckc30 xckilled.xone30.fb 0 1
Ckc30k xckilled.xone30.kfb 0 1
Ckc31 xckilled.xone31.fb 0 1
Ckc31k xckilled.xone31.kfb 0 1
Ckc32 xckilled.xone32.fb 0 1
Ckc32k xckilled.xone32.kfb 0 1
Ckc33 xckilled.xone33.fb 0 1
Ckc33k xckilled.xone33.kfb 0 1
Ckc34 xckilled.xone34.fb 0 1
Ckc34k xckilled.xone34.kfb 0 1
Ckc35 xckilled.xone35.fb 0 1
Ckc35k xckilled.xone35.kfb 0 1
Ckc36 xckilled.xone36.fb 0 1
Ckc36k xckilled.xone36.kfb 0 1
Ckc37 xckilled.xone37.fb 0 1
Ckc37k xckilled.xone37.kfb 0 1
Ckc38 xckilled.xone38.fb 0 1
Ckc38k xckilled.xone38.kfb 0 1
Ckc39 xckilled.xone39.fb 0 1
Ckc39k xckilled.xone39.kfb 0 1
Ckc40 xckilled.xone40.fb 0 1
Ckc40k xckilled.xone40.kfb 0 1
Ckc41 xckilled.xone41.fb 0 1
Ckc41k xckilled.xone41.kfb 0 1
Ckc42 xckilled.xone42.fb 0 1
Ckc42k xckilled.xone42.kfb 0 1
Ckc43 xckilled.xone43.fb 0 1
Ckc43k xckilled.xone43.kfb 0 1
Ckc44 xckilled.xone44.fb 0 1
Ckc44k xckilled.xone44.kfb 0 1
Ckc45 xckilled.xone45.fb 0 1
Ckc45k xckilled.xone45.kfb 0 1
Ckc46 xckilled.xone46.fb 0 1
Ckc46k xckilled.xone46.kfb 0 1
Ckc47 xckilled.xone47.fb 0 1
Ckc47k xckilled.xone47.kfb 0 1
Ckc48 xckilled.xone48.fb 0 1
Ckc48k xckilled.xone48.kfb 0 1
Ckd1 xdkilled.xone1.fb 0 1
Ckd1k xdkilled.xone1.kfb 0 1
Ckd2 xdkilled.xone2.fb 0 1
Ckd2k xdkilled.xone2.kfb 0 1
Ckd3 xdkilled.xone3.fb 0 1
Ckd3k xdkilled.xone3.kfb 0 1
Ckd4 xdkilled.xone4.fb 0 1
Ckd4k xdkilled.xone4.kfb 0 1
Ckd5 xdkilled.xone5.fb 0 1
Ckd5k xdkilled.xone5.kfb 0 1
Ckd6 xdkilled.xone6.fb 0 1
Ckd6k xdkilled.xone6.kfb 0 1
Ckd7 xdkilled.xone7.fb 0 1
Ckd7k xdkilled.xone7.kfb 0 1
Ckd8 xdkilled.xone8.fb 0 1
Ckd8k xdkilled.xone8.kfb 0 1
Ckd9 xdkilled.xone9.fb 0 1
Ckd9k xdkilled.xone9.kfb 0 1
Ckd10 xdkilled.xone10.fb 0 1
Ckd10k xdkilled.xone10.kfb 0 1
Ckd11 xdkilled.xone11.fb 0 1
Ckd11k xdkilled.xone11.kfb 0 1
Ckd12 xdkilled.xone12.fb 0 1
Ckd12k xdkilled.xone12.kfb 0 1
Ckd13 xdkilled.xone13.fb 0 1
Ckd13k xdkilled.xone13.kfb 0 1
Ckd14 xdkilled.xone14.fb 0 1
Ckd14k xdkilled.xone14.kfb 0 1
Ckd15 xdkilled.xone15.fb 0 1
Ckd15k xdkilled.xone15.kfb 0 1
Ckd16 xdkilled.xone16.fb 0 1
Ckd16k xdkilled.xone16.kfb 0 1
Ckd17 xdkilled.xone17.fb 0 1
Ckd17k xdkilled.xone17.kfb 0 1
Ckd18 xdkilled.xone18.fb 0 1
Ckd18k xdkilled.xone18.kfb 0 1
Ckd19 xdkilled.xone19.fb 0 1
Ckd19k xdkilled.xone19.kfb 0 1
Ckd20 xdkilled.xone20.fb 0 1
Ckd20k xdkilled.xone20.kfb 0 1
Ckd21 xdkilled.xone21.fb 0 1
Ckd21k xdkilled.xone21.kfb 0 1
Ckd22 xdkilled.xone22.fb 0 1
Ckd22k xdkilled.xone22.kfb 0 1
Ckd23 xdkilled.xone23.fb 0 1
Ckd23k xdkilled.xone23.kfb 0 1
Ckd24 xdkilled.xone24.fb 0 1
Ckd24k xdkilled.xone24.kfb 0 1
Ckd25 xdkilled.xone25.fb 0 1
Ckd25k xdkilled.xone25.kfb 0 1
Ckd26 xdkilled.xone26.fb 0 1
Ckd26k xdkilled.xone26.kfb 0 1
Ckd27 xdkilled.xone27.fb 0 1
Ckd27k xdkilled.xone27.kfb 0 1
Ckd28 xdkilled.xone28.fb 0 1
Ckd28k xdkilled.xone28.kfb 0 1
Ckd29 xdkilled.xone29.fb 0 1
Ckd29k xdkilled.xone29.kfb 0 1
Ckd30 xdkilled.xone30.fb 0 1
Ckd30k xdkilled.xone30.kfb 0 1
Ckd31 xdkilled.xone31.fb 0 1
Ckd31k xdkilled.xone31.kfb 0 1
Ckd32 xdkilled.xone32.fb 0 1
Ckd32k xdkilled.xone32.kfb 0 1
Ckd33 xdkilled.xone33.fb 0 1
Ckd33k xdkilled.xone33.kfb 0 1
Ckd34 xdkilled.xone34.fb 0 1
Ckd34k xdkilled.xone34.kfb 0 1
Ckd35 xdkilled.xone35.fb 0 1
Ckd35k xdkilled.xone35.kfb 0 1
Ckd36 xdkilled.xone36.fb 0 1
Ckd36k xdkilled.xone36.kfb 0 1
Ckd37 xdkilled.xone37.fb 0 1
Ckd37k xdkilled.xone37.kfb 0 1
Ckd38 xdkilled.xone38.fb 0 1
Ckd38k xdkilled.xone38.kfb 0 1
Ckd39 xdkilled.xone39.fb 0 1
Ckd39k xdkilled.xone39.kfb 0 1
Ckd40 xdkilled.xone40.fb 0 1
Ckd40k xdkilled.xone40.kfb 0 1
Ckd41 xdkilled.xone41.fb 0 1
Ckd41k xdkilled.xone41.kfb 0 1
Ckd42 xdkilled.xone42.fb 0 1
Ckd42k xdkilled.xone42.kfb 0 1
Ckd43 xdkilled.xone43.fb 0 1
Ckd43k xdkilled.xone43.kfb 0 1
Ckd44 xdkilled.xone44.fb 0 1
Ckd44k xdkilled.xone44.kfb 0 1
Ckd45 xdkilled.xone45.fb 0 1
Ckd45k xdkilled.xone45.kfb 0 1
Ckd46 xdkilled.xone46.fb 0 1
Ckd46k xdkilled.xone46.kfb 0 1
Ckd47 xdkilled.xone47.fb 0 1
Ckd47k xdkilled.xone47.kfb 0 1
Ckd48 xdkilled.xone48.fb 0 1
Ckd48k xdkilled.xone48.kfb 0 1
Cke1 xe1killed.fb 0 1
Cke1k xe1killed.kfb 0 1
Cke2 xe2killed.fb 0 1
Cke2k xe2killed.kfb 0 1
Cke3 xe3killed.fb 0 1
Cke3k xe3killed.kfb 0 1

* equal ac currents into the node that every loop passes through
Iaclosed 0 xaclosed.near1 dc 0 ac 1
Iakilled 0 xakilled.near1 dc 0 ac 1
Ibclosed 0 xbclosed.near1 dc 0 ac 1
Ibkilled 0 xbkilled.near1 dc 0 ac 1
Icclosed 0 xcclosed.near1 dc 0 ac 1
Ickilled 0 xckilled.near1 dc 0 ac 1
Idclosed 0 xdclosed.near1 dc 0 ac 1
Idkilled 0 xdkilled.near1 dc 0 ac 1
Ie1closed 0 e1nclosed dc 0 ac 1
Ie1killed 0 e1nkilled dc 0 ac 1
Ie2closed 0 e2nclosed dc 0 ac 1
Ie2killed 0 e2nkilled dc 0 ac 1
Ie3closed 0 e3nclosed dc 0 ac 1
Ie3killed 0 e3nkilled dc 0 ac 1

.control
set num_threads=1

* hold points
op
let reference_mv = v(a1closed)*1000
let reference_idle_mv = v(c1closed)*1000
let data_mv = v(e2closed)*1000
echo reference_mv = $&reference_mv
echo reference_idle_mv = $&reference_idle_mv
echo data_mv = $&data_mv

* return ratio of each loop from its killed and closed impedances
ac dec 40 1e4 1e10
let ratio_a = v(xakilled.near1)/v(xaclosed.near1) - 1
let ratio_b = v(xbkilled.near1)/v(xbclosed.near1) - 1
let ratio_c = v(xckilled.near1)/v(xcclosed.near1) - 1
let ratio_d = v(xdkilled.near1)/v(xdclosed.near1) - 1
let ratio_e1 = v(e1nkilled)/v(e1nclosed) - 1
let ratio_e2 = v(e2nkilled)/v(e2nclosed) - 1
let ratio_e3 = v(e3nkilled)/v(e3nclosed) - 1
foreach name a b c d e1 e2 e3
  let gain_$name = db(ratio_$name)
  let phase_$name = 180/pi*cph(ratio_$name)
  meas ac dc_$name find gain_$name at=1e4
  meas ac cross_$name when gain_$name=0 fall=1
  meas ac phase_at_$name find phase_$name at=cross_$name
  let margin_$name = 180 + phase_at_$name
end

* report
let reference_margin_deg = margin_a
let reference_divider_margin_deg = margin_b
let reference_idle_margin_deg = margin_c
let reference_idle_divider_margin_deg = margin_d
let data_margin_deg = min(margin_e1, min(margin_e2, margin_e3))
let reference_dc_gain_db = dc_a
let reference_idle_dc_gain_db = dc_c
let data_dc_gain_db = min(dc_e1, min(dc_e2, dc_e3))
let reference_crossover_mhz = cross_a/1e6
let reference_idle_crossover_mhz = cross_c/1e6
let data_crossover_mhz = max(cross_e1, max(cross_e2, cross_e3))/1e6
let reference_margin = min(min(margin_a, margin_b), min(margin_c, margin_d))
let phase_margin_deg = min(reference_margin, data_margin_deg)
echo reference_margin_deg = $&reference_margin_deg
echo reference_divider_margin_deg = $&reference_divider_margin_deg
echo reference_idle_margin_deg = $&reference_idle_margin_deg
echo reference_idle_divider_margin_deg = $&reference_idle_divider_margin_deg
echo data_margin_deg = $&data_margin_deg
echo reference_dc_gain_db = $&reference_dc_gain_db
echo reference_idle_dc_gain_db = $&reference_idle_dc_gain_db
echo data_dc_gain_db = $&data_dc_gain_db
echo reference_crossover_mhz = $&reference_crossover_mhz
echo reference_idle_crossover_mhz = $&reference_idle_crossover_mhz
echo data_crossover_mhz = $&data_crossover_mhz
echo phase_margin_deg = $&phase_margin_deg

* Check the hold points against a transient that starts from them, because a failed operating
* point would silently become a transient one.
tran 50p 20n
meas tran end_a find v(a1closed) at=20n
meas tran end_b find v(b1closed) at=20n
meas tran end_c find v(c1closed) at=20n
meas tran end_d find v(d1closed) at=20n
meas tran end_e1 find v(e1closed) at=20n
meas tran end_e2 find v(e2closed) at=20n
meas tran end_e3 find v(e3closed) at=20n
let moved_a = abs(end_a - op1.a1closed)
let moved_b = abs(end_b - op1.b1closed)
let moved_c = abs(end_c - op1.c1closed)
let moved_d = abs(end_d - op1.d1closed)
let moved_e = max(abs(end_e1 - op1.e1closed), max(abs(end_e2 - op1.e2closed), abs(end_e3 - op1.e3closed)))
let op_check_mv = max(max(moved_a, moved_b), max(max(moved_c, moved_d), moved_e))*1000
echo op_check_mv = $&op_check_mv
.endc
.end
