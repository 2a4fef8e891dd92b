* gasdpet_thresh: threshold offset transconductor

.subckt gasdpet_thresh vth vthref cmpp cmpn ib vdd vss

* bias
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmcopy nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* degenerated pair
xminp cmpp vth sp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ weak inversion, low VGS for vthref at 0.81 V
xminn cmpn vthref sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xrdeg sp sn vss sky130_fd_pr__res_high_po w=0.35 l=98 $ about 105 kohm, 10 mV of VTH - VTHREF per fC with R_o of 8.8 kohm and G of 1.25 mV/fC
xmtailp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 6 uA, 64 um2 for a small offset at cmpp
xmtailn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* matched sources cancel the tails at cmpp and cmpn
xmsourcep cmpp ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 6 uA, 96 um2 for a small offset at cmpp
xmsourcen cmpn ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

.ends gasdpet_thresh
