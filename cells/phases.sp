.subckt phases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss

* INPUT BUFFER
xinclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the clock source
xinclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbufclkn clkbuf clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufclkp clkbuf clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* NON-OVERLAP
* Each side waits for the other side's delayed phase to fall.
* The feedback is taken after the drivers and delayed once more, which adds to the
* non-overlap but not to the p1d and p2d delays.
xfb1an fb1n p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 1 ns a pair
xfb1ap fb1n p1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfb1bn p1dlate fb1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb1bp p1dlate fb1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfb2an fb2n p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2ap fb2n p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfb2bn p2dlate fb2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2bp p2dlate fb2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnor1na n1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pfets, 0.33 V overdrive at slow_cold
xnor1nb n1 p2dlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1pa nor1mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnor1pb n1 p2dlate nor1mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnor2na n2 clkbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2nb n2 p1dlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2pa nor2mid clkbuf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnor2pb n2 p1dlate nor2mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DELAY CHAIN 1
xdly11n d1_1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 2 to 5 ns in all
xdly11p d1_1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdly12n d1_2 d1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly12p d1_2 d1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdly13n d1_3 d1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly13p d1_3 d1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdly14n n1d d1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly14p n1d d1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* DELAY CHAIN 2
xdly21n d2_1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly21p d2_1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdly22n d2_2 d2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly22p d2_2 d2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdly23n d2_3 d2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly23p d2_3 d2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdly24n n2d d2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly24p n2d d2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.85 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* COMPARATOR STROBE
* Taken from n1, ahead of the delay chain and the p1 gate, so the comparator has decided
* before p1 closes the CMFB refresh switches on the second integrator's outputs.
xstrobe1n strobebn n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe1p strobebn n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xstrobe2n strobe strobebn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator clock and 20 fF of wire
xstrobe2p strobe strobebn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DRIVERS 1
xgate1na p1n n1 gate1mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rises only with the delayed copy
xgate1nb gate1mid n1d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgate1pa p1n n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xgate1pb p1n n1d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvp1n p1 p1n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 pF, 2 to 3 ns edges
xdrvp1p p1 p1n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep1bn p1bn p1n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xprep1bp p1bn p1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp1bn p1b p1bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 pF
xdrvp1bp p1b p1bn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xprep1dn p1dn n1d vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout 2 into the driver
xprep1dp p1dn n1d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvp1dn p1d p1dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.5 pF
xdrvp1dp p1d p1dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprep1dbn p1dbn p1dn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xprep1dbp p1dbn p1dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp1dbn p1db p1dbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 pF
xdrvp1dbp p1db p1dbn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* DRIVERS 2
xgate2na p2n n2 gate2mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rises only with the delayed copy
xgate2nb gate2mid n2d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgate2pa p2n n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xgate2pb p2n n2d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvp2n p2 p2n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 pF, 2 to 3 ns edges
xdrvp2p p2 p2n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep2bn p2bn p2n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xprep2bp p2bn p2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp2bn p2b p2bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 pF
xdrvp2bp p2b p2bn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xprep2dn p2dn n2d vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout 2 into the driver
xprep2dp p2dn n2d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvp2dn p2d p2dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.5 pF
xdrvp2dp p2d p2dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprep2dbn p2dbn p2dn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xprep2dbp p2dbn p2dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp2dbn p2db p2dbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 pF
xdrvp2dbp p2db p2dbn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* WIRE LOADS
cw_clkb clkb vss 2f
cw_clk clk vss 3f
cw_vdd vdd vss 10f
cw_clkbuf clkbuf vss 2f
cw_fb1n fb1n vss 2f
cw_p1d p1d vss 10f
cw_p1dlate p1dlate vss 2f
cw_fb2n fb2n vss 2f
cw_p2d p2d vss 10f
cw_p2dlate p2dlate vss 2f
cw_n1 n1 vss 2f
cw_nor1mid nor1mid vss 2f
cw_n2 n2 vss 2f
cw_nor2mid nor2mid vss 2f
cw_d1_1 d1_1 vss 2f
cw_d1_2 d1_2 vss 2f
cw_d1_3 d1_3 vss 2f
cw_n1d n1d vss 2f
cw_d2_1 d2_1 vss 2f
cw_d2_2 d2_2 vss 2f
cw_d2_3 d2_3 vss 2f
cw_n2d n2d vss 2f
cw_strobebn strobebn vss 2f
cw_strobe strobe vss 3f
cw_p1n p1n vss 2f
cw_gate1mid gate1mid vss 2f
cw_p1 p1 vss 20f
cw_p1bn p1bn vss 2f
cw_p1b p1b vss 2f
cw_p1dn p1dn vss 2f
cw_p1dbn p1dbn vss 2f
cw_p1db p1db vss 2f
cw_p2n p2n vss 2f
cw_gate2mid gate2mid vss 2f
cw_p2 p2 vss 20f
cw_p2bn p2bn vss 2f
cw_p2b p2b vss 2f
cw_p2dn p2dn vss 2f
cw_p2dbn p2dbn vss 2f
cw_p2db p2db vss 2f
.ends
