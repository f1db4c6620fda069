.subckt comparator inp inn clk q qb vdd vss

* STRONGARM LATCH
* outp falls when inn wins, outn when inp wins. Both sit at vdd while clk is low.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully on in 1 ns, not the speed limit
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, VGS 0.75 V at 0.75 V common mode
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatchnp outn outp xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, mostly from the nfets at slow_cold
xlatchnn outp outn xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* RESET
xresetoutp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in well under half a period
xresetoutn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no memory left on the internal nodes
xresetxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Both sides see the same load whatever the latch holds, so the last decision
* leaves no offset behind.
xbufp1n outpn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal on both sides
xbufp1p outpn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2n setb outpn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp2p setb outpn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn1n outnn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufn1p outnn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn2n resetb outnn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufn2p resetb outnn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* The stateb gate pulls up harder and state carries more capacitance, so a slow supply
* ramp with both latch inputs high leaves state low.
xsetqna state resetb setqmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetqnb setqmid stateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetqpa state resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetqpb state stateb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, state loses at power-up
xsetqbna stateb setb setqbmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetqbnb setqbmid state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetqbpa stateb setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetqbpb stateb state vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, stateb wins at power-up
xpowerq state vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, holds state down during the ramp
xpowerqb vdd stateb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, lifts stateb with the supply

* OUTPUT DELAY
* Each output follows the latch through two long-channel inverters, because the strobe leads
* p1 and the bit must still change at least 5 ns after clk rises at fast_hot.
xdelq1n stateqn state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelq1p stateqn state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdelq2n q stateqn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 40 fF of bit line and dac_driver
xdelq2p q stateqn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.85 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdelqb1n statebn stateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelqb1p statebn stateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdelqb2n qb statebn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelqb2p qb statebn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.85 ad=0.725 as=0.725 pd=5.58 ps=5.58

* WIRE LOADS
cw_tail tail vss 2f
cw_clk clk vss 2f
cw_xp xp vss 2f
cw_inp inp vss 2f
cw_xn xn vss 2f
cw_inn inn vss 2f
cw_outn outn vss 2f
cw_outp outp vss 2f
cw_vdd vdd vss 5f
cw_outpn outpn vss 2f
cw_setb setb vss 2f
cw_outnn outnn vss 2f
cw_resetb resetb vss 2f
cw_state state vss 3f
cw_setqmid setqmid vss 2f
cw_stateb stateb vss 4f
cw_setqbmid setqbmid vss 2f
cw_stateqn stateqn vss 2f
cw_statebn statebn vss 2f
cw_q q vss 3f
cw_qb qb vss 3f
.ends
