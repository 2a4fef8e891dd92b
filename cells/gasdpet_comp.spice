* gasdpet_comp: continuous-time comparator with hysteresis

.subckt gasdpet_comp cmpp cmpn hit ib vdd vss low

* bias
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ 160 uA

* resistor-loaded preamplifier in its own n-well
* Its gain divides the offset of the stages behind it, and being linear it
* delays small and large overdrives alike. The pair's area sets the offset, and
* its gate capacitance is most of the shaper's C_o.
xmpretail ptail ib vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96 $ 240 uA, for a pole near 0.5 ns
xmprea pn cmpp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=136 l=0.35 nf=12 ad=39.44 as=39.44 pd=278.96 ps=278.96 $ 48 um2, 1.8 mV rms as a pair; regular vt has no headroom at 0.81 V
xmpreb pp cmpn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=136 l=0.35 nf=12 ad=39.44 as=39.44 pd=278.96 ps=278.96
xrprea pn vss vss sky130_fd_pr__res_high_po w=1 l=16.5 $ 5.8 kohm, 6.1 kohm as drawn in two segments; gain 5.4, pp and pn near 0.65 V
xrpreb pp vss vss sky130_fd_pr__res_high_po w=1 l=16.5

* second pair in its own n-well
xmina a pp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xminb b pn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* diode and cross-coupled load
xmloada a a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ wide, so a and b sit near 0.6 V and the second pair keeps its headroom
xmloadb b b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=5.8 as=5.8 pd=43.16 ps=43.16
xmcrossa a b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=5 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ below the diode, so gain without latching
xmcrossb b a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=5 ad=3.48 as=3.48 pd=26.32 ps=26.32

* hysteresis, steered out of the input resistors by the output state
* I_h leaves cmpn while hit is high and cmpp while it is low, so the
* hysteresis is 2 I_h R_o at the input. It follows R_o and IBIAS only, not the
* gain of the stages here, which spread it from 2.1 to 3.5 mV. Its 1:15 step
* uses identical fingers, so the ratio holds over corners.
xmhystcopy hystref ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of xmbias, 2.5 uA
xmhystdiode hystref hystref vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=15 ad=4.35 as=4.35 pd=34.4 ps=34.4
xmhyst hyst hystref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, 0.17 uA
xmhystp cmpn d2 hyst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhystn cmpp d1 hyst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, differential
xmcopya c a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=5.8 as=5.8 pd=43.16 ps=43.16
xmcopyb e b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=5.8 as=5.8 pd=43.16 ps=43.16
xmloadc c c vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmloade e e vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* differential to single ended
xmcopyc f c vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmcopye out2 e vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmmirf f f vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmiro out2 f vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* inverters
xmi1n d1 out2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p d1 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ threshold near the level of f over corners
xmi2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias timer
* ok charges 2 pF from a small copy of ib, so hit is enabled about 4.5 us
* after the supply detector releases, with the bias there (supply_dip bench).
* The shaper output swings positive while the supply and bias come up,
* because ref lags out, and the restorer can hold it below threshold only
* once they are there.
xmokp ok ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.4 uA
xcok ok vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF to vss only, so ok starts at 0 V
xmnokn nok ok nokx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnokp nok ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* nok is also raised straight from low, so that hit is held low as soon as the
* detector trips, before ok has been emptied (nok = not (ok and not low))
xmnoklown nokx lowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnoklowp nok lowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlowbn lowb low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlowbp lowb low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* supply detector, re-arms the timer and empties the restorer's hold node
* low rises and empties ok when vdd falls below its trip, as long as vdd is
* high enough for the detector to work. The pull-up is a PMOS with its gate on
* vss, not a copy of ib, because ib is gone by the time the supply is low
* enough to matter. The trip weighs xmdet against xmdetp, and at the kit's fs
* corner it lies above the rated supply.
xrdettop vdd sense vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 160 k
xrdetbottom sense vss vss sky130_fd_pr__res_high_po w=0.35 l=180 $ 195 k, sense at 0.55 vdd
xmdet low sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ long, for a steady threshold
xmdetp low vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=4 nf=3 ad=0.566 as=0.566 pd=5.64 ps=5.64 $ in the channel low rises at 1.17 V (ff_hot) to 1.46 V (ss_cold) of a falling supply (supply_dip bench); three fingers a side, so low follows a 1 us fall
xmokreset ok low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ empties 2 pF within about 50 ns with low at 0.8 V, before the comparator's bias is gone

* output nor, held low while nok is high
xmnorp1 nor1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmnorp2 hit nok nor1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmnorn1 hit d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnorn2 hit nok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keeps hit low below about 0.6 V of supply, where the nor and its inputs are
* all below threshold and hit would follow vdd.
xrhold hit vss vss sky130_fd_pr__res_high_po w=0.35 l=165

.ends gasdpet_comp
