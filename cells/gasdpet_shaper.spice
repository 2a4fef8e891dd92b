* gasdpet main amplifier (shaper)

.subckt gasdpet_shaper in ref sump sumn outp outn fbp fbn cmsp cmsn cmpp cmpn vocm ib vdd vss

* bias reference and filtered gates
* The PMOS mirrors are lvt so that ib sits near vdd - 0.55 V, where the bias block's sink has room.
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 uA unit, Vdsat 0.15
xrfp ib vbp vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 k, 2.0 us with xcfp
xcfp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF
xmbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 10 uA unit, wide for a low V_DSAT in xmt at ff and 1.62 V
xrfn vbn vbnf vss sky130_fd_pr__res_high_po w=0.35 l=500
xcfn vbnf vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* cascode gates
xmbcn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmdcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ sinks at 0.25 V
xmbcp vcp vbnf vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmdcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 nf=1 ad=0.52 as=0.52 pd=4.2 ps=4.2 $ fold nodes at vdd - 0.3 V

* source followers, own n-well each
xmsfi fin vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6 $ 225 uA, slews 3 pF at 75 mV/ns
xmfi vss in fin fin sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ 1/gm 550 ohm, 1.7 ns with C_1
xmsfr fref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xmfr vss ref fref fref sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=127 ps=127

* pole-zero networks
* R_pz and C_1 are the preamplifier's Rf and Cf devices, so R_pz C_1 tracks Rf Cf over corners.
* R_pz is 6 % longer than Rf because the preamplifier's finite loop gain with
* 150 pF at its input stretches its decay by about as much.
xrpzi fin sumn vss sky130_fd_pr__res_high_po w=0.35 l=11.8 $ 12.7 k
xc1i sumn fin sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3.0 pF
xrpzr fref sump vss sky130_fd_pr__res_high_po w=0.35 l=11.8
xc1r sump fref sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* feedback networks
xr2p sump fbp vss sky130_fd_pr__res_high_po w=0.35 l=25.55 $ 26.3 k, sets G = 1.2 mV/fC
xc2p sump fbp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 0.07 pF, 1.8 ns
xr2n sumn fbn vss sky130_fd_pr__res_high_po w=0.35 l=25.55
xc2n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* input pair and tail
xmip foldp sump tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=20 ad=29 as=29 pd=211.6 ps=211.6 $ 200 uA near weak inversion
xmin foldn sumn tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xmt tail vbnf vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=60 ad=52.2 as=52.2 pd=394.8 ps=394.8 $ 400 uA, 0.25 V headroom

* folding sources
xmsp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=328 l=0.5 nf=41 ad=95.1 as=95.1 pd=679.8 ps=679.8 $ 350 uA at 0.3 V
xmsn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=328 l=0.5 nf=41 ad=95.1 as=95.1 pd=679.8 ps=679.8

* cascodes
xmcpp outp vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ 150 uA, Vdsat 0.17
xmcpn outn vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=127 ps=127
xmcnp outp vcn botp vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmcnn outn vcn botn vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3

* bottom sinks, fixed and common-mode parts
xmkp botp vbnf vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=6 ad=5.22 as=5.22 pd=39.5 ps=39.5 $ 45 uA
xmkn botn vbnf vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=6 ad=5.22 as=5.22 pd=39.5 ps=39.5
xmkcp botp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 5x the error amplifier, 0 to 180 uA
xmkcn botn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9

* common-mode sense
* The capacitors bypass the sense resistors so that the pair's gate capacitance adds no pole near the loop's crossing.
xrcp cmsp cms vss sky130_fd_pr__res_high_po w=0.35 l=93 $ 94 k
xrcn cmsn cms vss sky130_fd_pr__res_high_po w=0.35 l=93
xccp cms cmsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn cms cmsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common-mode error amplifier
* A PMOS pair keeps its tail out of triode with the sense near 0.81 V at 1.62 V.
xmct cmt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 36 uA
xmcs cmd cms cmt vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=24 ad=27.84 as=27.84 pd=205.8 ps=205.8 $ deep in weak inversion, for gm and a low V_SG that leaves room for xmct
xmcr vcmfb vocm cmt vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=24 ad=27.84 as=27.84 pd=205.8 ps=205.8
xmcd cmd cmd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
xmcf vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6

* output poles
* C_o is the comparator's input pair (48 um^2 per side for matching) with the
* threshold stage's drains and the wire, about 0.45 pF. A MIM that dominates it
* needs R_o near 3 kohm, which loads the amplifier and costs ENC, so none is
* added and the peaking is measured on the drawn comparator instead.
xrop outp cmpp vss sky130_fd_pr__res_high_po w=0.35 l=8.0 $ 8.8 k, 4.5 ns with C_o once the discriminator is drawn
xron outn cmpn vss sky130_fd_pr__res_high_po w=0.35 l=8.0

.ends gasdpet_shaper
