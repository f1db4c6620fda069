.subckt cmfb senp senn cmc vrefp vrefn vbd p1 p1b p2 p2b vdd vss

* SENSE CAPS, 2 UNITS OF 0.1 PF FROM EACH OUTPUT
xcsp1 sense senp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsp2 sense senp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn1 sense senn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn2 sense senn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* REFRESH CAPS, ONE UNIT A SIDE
* Charged to vrefp - vbd and vrefn - vbd in p2, so the outputs average to 0.75 V when sense sits at vbd.
xcrp refp_top refp_bottom sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcrn refn_top refn_bottom sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* OUTPUT AND VREFP SWITCHES
xbrp vrefp refp_bottom p2 vdd vss bootswitch
xbop senp refp_bottom p1 vdd vss bootswitch
xbon senn refn_bottom p1 vdd vss bootswitch

* VREFN SWITCH
xsrn refn_bottom p2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* VBD AND SENSE SWITCHES
* Both plates sit near vbd (0.56 V at slow_cold), where these nfets still run below threshold.
* Each phase kicks a refresh top plate by up to 0.2 V, which its switch must carry off in
* weak inversion, so vbd is kept low by the wide stealer and its replica.
xsbp refp_top p2 vbd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbn refn_top p2 vbd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xssp refp_top p1 sense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xssn refn_top p1 sense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SENSE DUMMY
* Two half switches open on p1 falling, so one full-size dummy on p1b takes their charge back.
xds sense p1b sense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* STEERING STAGE
* The stealer takes 2 uA of the 10 uA that the bias cell feeds into cmc at the nominal common mode. Its gm is about half
* the diode pair's. Eight 6/6 units load cmc with about 1.6 pF, so the diode pole sits near 8 MHz, about twice
* the common-mode crossover.
* Four 8/1 units put vbd and sense 60 mV lower than one unit did at the same gm. With one unit a vbd switch drawn
* 2 sigma slow at slow_cold left its refresh cap 43 mV short at the end of p2.
xmd1 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two op-amp load units, 8 uA
xmd2 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xms1 cmc sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, as its replica in bias
xms2 cmc sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3 cmc sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms4 cmc sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cmfb
