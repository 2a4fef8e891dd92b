* gasdpet bias distribution
.subckt gasdpet_bias ibias ib_pa ib_sh ib_blr ib_th ib_cmp ib_mon vocm vdd vss

* input diode, two units for 20 uA
xdiode1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one 10 uA unit per block
* The blocks' PMOS diodes put 0.25 to 1.4 V on these drains, and at L = 2 um
* the copies differ from 10 uA by up to 5.6 % over 1.62 to 1.98 V, the
* threshold stage's at 1.62 V the most (bias_currents bench)
xpa ib_pa ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh ib_sh ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblr ib_blr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xth ib_th ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp ib_cmp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon ib_mon ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vocm divider, about 100 kohm a side
xrtop1 vdd top_mid vss sky130_fd_pr__res_high_po w=0.35 l=46
xrtop2 top_mid vocm vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbot1 vocm bot_mid vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbot2 bot_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=46

* vocm filter
* 10 pF puts the divider's 50 kohm noise corner near 300 kHz, because vocm
* reaches the signal path through the restorer's transconductor
xcvocm vocm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends gasdpet_bias
