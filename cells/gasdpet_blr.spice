* gasdpet_blr: median baseline restorer

.subckt gasdpet_blr outp outn sump sumn vocm ib vdd vss low

* bias
* lvt near weak inversion keeps V_DSAT near 0.1 V, so the tails stay in
* saturation at ss_cold with the sense pair's common mode near 0.8 V
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmtaila taila ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 40 uA
xmtailb tailb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 20 uA
xmtailc tailc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 20 uA
xmtaild taild ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 20 uA
xmtailk tailk ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 5 uA, ten times I_b

* Four low-gain stages with resistor loads rather than one high-gain stage,
* because their nodes recover from a long pulse within a few RC whatever the
* overdrive. A saturated high-gain stage takes 50 ns to resolve 2 mV.

* sense pair, each stage in its own n-well
xmsenap an outp taila taila sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=32 ad=55.68 as=55.68 pd=402.56 ps=402.56 $ 96 um2, wide and short for a low V_SG, which leaves room for xmtaila
xmsenan ap outn taila taila sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=32 ad=55.68 as=55.68 pd=402.56 ps=402.56
xrloadap ap vss vss sky130_fd_pr__res_high_po w=0.7 l=72 $ about 40 kohm, wide for matching; gain 6.5, so later stages add little offset, and low enough to leave the pair room at ff, hot and with res high
xrloadan an vss vss sky130_fd_pr__res_high_po w=0.7 l=72

* gain stages
xmgainbp bn ap tailb tailb sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmgainbn bp an tailb tailb sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xrloadbp bp vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xrloadbn bn vss vss sky130_fd_pr__res_high_po w=0.35 l=56

xmgaincp cn bp tailc tailc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmgaincn cp bn tailc tailc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xrloadcp cp vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xrloadcn cn vss vss sky130_fd_pr__res_high_po w=0.35 l=56

xmgaindp dn cp taild taild sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmgaindn dp cn taild taild sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xrloaddp dp vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xrloaddn dn vss vss sky130_fd_pr__res_high_po w=0.35 l=56

* steering pair, dp high for v(outp,outn) > 0
xmsteerup n3 dp tailk tailk sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsteerdn n4 dn tailk tailk sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering mirrors run at 5 uA and scale down 10:1 at vb only, so that
* their gates recover from a long pulse within about 10 ns.
xmn3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn3c p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmp3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmup vb p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 uA, longer for the narrow-width gain of the pfet
xmn4 n4 n4 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmdown vb n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 uA

* hold capacitor, 5 pF to vss only so that vb starts at 0 V
* The supply detector empties it while the supply is low, so that after a dip
* vb again comes up from below, where the comparator input sits negative.
xmvbreset vb low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a second finger beside xmdown
xcb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb3 vb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb4 vb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* transconductor
* Each summing node takes its current straight from a resistor, driven by a
* source follower on vb (into sumn) or on filtered vocm (into sump), so no
* mirror adds current noise; the followers' own noise is divided by gm R.
* Both resistors idle with about 3 uA of common-mode current into the summing nodes.
xmbiasb fb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10 uA
xmfb vss vb fb fb sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ own n-well
xrcb fb sumn vss sky130_fd_pr__res_high_po w=0.35 l=78 $ about 85 kohm, G_mb 11 uS
xmbiasr fr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmfr vss vocmf fr fr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
xrcr fr sump vss sky130_fd_pr__res_high_po w=0.35 l=78

* vocm filter, gate load only
xrvocm vocm vocmf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcvocm vocmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends gasdpet_blr
