* gasdpet preamplifier monitor buffer

.subckt gasdpet_monitor in mon ib vdd vss

* bias
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ 10 uA unit
xmsource mon ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=350 l=0.5 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6 $ 0.41 mA, low vdsat for the top of mon

* follower
* Its body is the source, in its own n-well, so no body effect lifts VSG at ss_cold
* and mon still follows a 2 pC peak at 1.62 V.
xmfollow vss in mon mon sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64 ad=92.8 as=92.8 pd=677.1 ps=677.1 $ 1.3 uA/um, near weak inversion

.ends gasdpet_monitor
