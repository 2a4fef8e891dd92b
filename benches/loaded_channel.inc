* the channel with its loads: 5 pF on MON, one buf_2 on HIT with 20 fF after it
xchannel in mon hit vth vthref ibias vdd 0 gasdpet_channel
cmon mon 0 5p
xbuffer hit 0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_2
cbuffer hitbuf 0 20f
