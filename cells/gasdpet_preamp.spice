* gasdpet charge-sensitive preamplifier

.subckt gasdpet_preamp in out fb ref refout reffb ib vdd vss

* bias reference
xmref ib ib sref vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ 10 uA unit, same finger as xmsource
xmcopyn nbias ib scopy vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
xmdiode nbias nbias sdiode vss sky130_fd_pr__nfet_01v8 w=1.8 l=1.5 nf=1 ad=0.52 as=0.52 pd=4.2 ps=4.2 $ unit of xmsink, 1:30
xmcassink casbias nbias scas vss sky130_fd_pr__nfet_01v8 w=1.8 l=1.5 nf=1 ad=0.52 as=0.52 pd=4.2 ps=4.2

* input cascode gate
* Referred to vss and held by a large MIM, so the input device's V_DS stays put
* when vdd moves. The fold node follows vdd, and the cascode's C_gd would
* otherwise carry that into ncasf and, through the short input device's
* drain-voltage sensitivity, into IN, where the detector's 150 pF turns it into signal.
xmcopyc ncas ib scopyc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
xrscopyc vdd scopyc sky130_fd_pr__res_generic_po w=1 l=202
xrncas ncas ncasd vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 49 k, V_DS of about 0.45 V on xmin
xmncas ncasd ncasd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/270 of xmincas, tracks its V_GS; lvt leaves xmcopyc its headroom at ss and 1.62 V
xrncasf ncas ncasf vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 27 k, 0.8 us with xcncasf, so it settles within the supply ramp
xcncasf ncasf vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 30 pF, 75 times the cascode's C_gd

* output cascode gate
* The diode matches the cascode's current density and its body effect, so fold
* sits where casshift does, one resistor drop below vdd at any process, supply
* and temperature. A plain weak diode tracked nothing and left xmcassink in
* triode at ss_cold.
xrcasshift vdd casshift vss sky130_fd_pr__res_high_po w=0.35 l=48 $ 53 k, 0.53 V at 10 uA, between the needs of xmsource with res low and xmcassink with res high
xmcasdiode casbias casbias casshift vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=5 ad=8.7 as=8.7 pd=64.6 ps=64.6 $ 1/30 of xmcascode

* source degeneration
* 90 mV across each resistor takes about a third off the noise power of the
* large source and sink. Every copy carries the same drop, in the same
* generic poly, so the mirror ratios hold over corners.
xrsref vdd sref sky130_fd_pr__res_generic_po w=1 l=202 $ 9.8 kohm at 10 uA
xrscopy vdd scopy sky130_fd_pr__res_generic_po w=1 l=202
xrsdiode sdiode vss sky130_fd_pr__res_generic_po w=1 l=186 $ 9.0 kohm at 10 uA
xrscas scas vss sky130_fd_pr__res_generic_po w=1 l=186

* gate filters
* Every gate of a large copy sits behind about 2 us of res_high_po and MIM. Without
* it the 10 uA diode's noise, copied 1:388 into xmsource, dominates the ENC.
xrbiasp ib biasp vss sky130_fd_pr__res_high_po w=0.35 l=125
xcbiasp vdd biasp sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 13 pF plus 5 pF of gate, 2.3 us
xrbiasn nbias biasn vss sky130_fd_pr__res_high_po w=0.35 l=165
xcbiasn biasn vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, 1.6 us
xrbiascas casbias biascas vss sky130_fd_pr__res_high_po w=0.35 l=200
xcbiascas biascas vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 1 us

* folded cascode
xmincas fold ncasf drain vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=50 ad=116 as=116 pd=832 ps=832 $ L = 0.5 um for a gain near 60, narrow for a small C_gd
xmin drain in vss vss sky130_fd_pr__nfet_01v8 w=8400 l=0.15 nf=1400 ad=2436 as=2436 pd=17612 ps=17612 $ 3.4 mA near weak inversion, wide for flicker
xmsource fold biasp ssource vdd sky130_fd_pr__pfet_01v8 w=1164 l=0.5 nf=388 ad=337.56 as=337.56 pd=2553 ps=2553 $ 3.7 mA, vdsat 0.21 V
xrssource vdd ssource sky130_fd_pr__res_generic_po w=29 l=15 $ 25 ohm at 3.7 mA, 0.13 mA/um
xrssink ssink vss sky130_fd_pr__res_generic_po w=4 l=24.7 $ 300 ohm at 0.3 mA
xmcascode out biascas fold vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=1 nf=150 ad=261 as=261 pd=1887 ps=1887 $ 0.3 mA; lvt for room at ss_cold, L = 0.5 um for its output resistance
xmsink out biasn ssink vss sky130_fd_pr__nfet_01v8 w=54 l=1.5 nf=30 ad=15.66 as=15.66 pd=125.4 ps=125.4 $ vdsat 0.25 V fits the 0.48 V idle at ff_hot

* output load
* Slows the loop back to a 6 to 7 ns input time constant. With the input
* cascode the loop is faster, and the extra series noise it passes above the
* shaper's band costs more ENC than the faster rise gains.
xcload out vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF

* feedback
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3.0 pF
* Rf is drawn in five segments, and each segment's heads add about 1 kohm, so
* five of 1.445 um give the 12.0 kohm that one of 11.1 um would.
xrf1 fb rf1 vss sky130_fd_pr__res_high_po w=0.35 l=1.445 $ 12.0 kohm in all, 36 ns
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=1.445
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=1.445
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=1.445
xrf5 rf4 in vss sky130_fd_pr__res_high_po w=0.35 l=1.445

* output level replica
* A 1/100 copy of the input branch in unity feedback (reffb tied to refout
* outside, where a stability bench can open the loop), so refout idles where
* out does. xrref with xcref then keeps the replica's own noise out of the shaper.
xmrin rdrain reffb vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=14 ad=24.36 as=24.36 pd=176.1 ps=176.1
xmrcas rfold ncasf rdrain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrsource rfold biasp srsource vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.5 nf=4 ad=3.36 as=3.36 pd=25.5 ps=25.5
xmrcascode refout biascas rfold vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 nf=2 ad=2.61 as=2.61 pd=19.2 ps=19.2
xmrsink refout biasn srsink vss sky130_fd_pr__nfet_01v8 w=0.54 l=1.5 nf=1 ad=0.16 as=0.16 pd=1.7 ps=1.7
xrsrsource vdd srsource sky130_fd_pr__res_generic_po w=1 l=51 $ 2.5 kohm at 36 uA
xrsrsink srsink vss sky130_fd_pr__res_generic_po w=1 l=619 $ 30 kohm at 3 uA
xcrefout refout vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF keeps the replica loop overdamped
xrref refout ref vss sky130_fd_pr__res_high_po w=0.35 l=40
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 40 kohm with 10 pF, 0.4 us

.ends gasdpet_preamp
