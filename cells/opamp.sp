.subckt opamp inp inn outp outn cmc vbp vrep vren p1 p2 vddp vddn vdd vss

* TAIL, 12 UNITS OF 2 UA
* L = 2 um so the tail tracks the bias mirror at 0.35 V of VSD (slow_cold)
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR, 4 FINGERS A SIDE FOR COMMON CENTROID
* 100 um^2 a device in weak inversion (gm/Id about 17), well tied to tail
xmip1 xp inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmip2 xp inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmip3 xp inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmip4 xp inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmin1 xn inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmin2 xn inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmin3 xn inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmin4 xn inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* NMOS LOADS, 3 UNITS A SIDE AT 4 UA
* Same unit as the cmfb diode, which is two units, so each side mirrors it 3:2. L = 6 um sets
* their flicker and brings their gm down to 0.6 of the pair's, and vdsat is 0.15 V against
* x = 0.27 V at slow_cold.
xmlp1 xp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlp2 xp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlp3 xp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmln1 xn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmln2 xn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmln3 xn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT STAGE, 3 UNITS A DEVICE, REPLICA IN BIAS IS ONE UNIT AT 5 UA
* The PMOS sources have their own pins so that a bench reads Iq through a 0 V source.
* PMOS unit sized for VSG 1.14 V at slow_cold and 0.99 V at fast_hot
xmpp1 outp xp vddp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp2 outp xp vddp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp3 outp xp vddp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp1 outp yp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnp2 outp yp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnp3 outp yp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpn1 outn xn vddn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn2 outn xn vddn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn3 outn xn vddn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn1 outn yn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnn2 outn yn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnn3 outn yn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* FLOATING BATTERY, 0.5 PF EACH
* Bottom plates sit on the x side, which is driven, so y keeps its full coupling from x.
xcbp yp xp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcap cap_bp cap_ap sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcbn yn xn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcan cap_bn cap_an sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* BATTERY SWITCHES
* Plain nfets with the gate at a phase, no doubler. At slow_cold the y side has VGS 0.77 V,
* 0.14 to 0.18 V below threshold, and one p1 still removes at least 94 % of the difference
* between Ca and Cb. Once the battery is charged it only replaces leakage and injection.
* Switches are twice the minimum width so that the y-side dummy can be exactly half.
xsap1 cap_ap p2 vrep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbp1 cap_bp p2 vren vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsap2 cap_ap p1 xp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbp2 cap_bp p1 yp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsan1 cap_an p2 vrep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbn1 cap_bn p2 vren vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsan2 cap_an p1 xn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbn2 cap_bn p1 yn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Y-SIDE DUMMIES
* Gated by p2, they take back the charge that the p1 switch leaves on y, for the integration phase.
xdyp yp p2 yp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdyn yn p2 yn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MILLER COMPENSATION, 3 UNITS OF 0.62 PF AND RZ
* 1.87 pF bounds fu and with it the folded white noise. Each x gets at most 12 uA, 6.4 V/us into Cc.
xrzp xp mp vss sky130_fd_pr__res_high_po w=1.41 l=15
xccp1 mp outp sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xccp2 mp outp sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xccp3 mp outp sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xrzn xn mn vss sky130_fd_pr__res_high_po w=1.41 l=15
xccn1 mn outn sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xccn2 mn outn sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xccn3 mn outn sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
.ends opamp
