* Bottom-plate SC network of one integrator, a1 = Cs/Ci = 0.5
* unit is the side of the MIM unit in um (11.03 gives 0.25 pF for int1, 5.44 gives 62.5 fF for int2).
.subckt int_network inp inn vgp vgn outp outn vrefp vrefn p1 p1d p2 d1 d0 vdd vss unit=11.03

* SAMPLING CAPACITORS, 4 UNITS A SIDE
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcsp3 tp bp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcsp4 tp bp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcsn3 tn bn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcsn4 tn bn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* INTEGRATING CAPACITORS, 8 UNITS A SIDE
xcip1 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcip2 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcip3 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcip4 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcip5 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcip6 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcip7 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcip8 vgn outp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin1 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin2 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin3 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin4 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin5 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin6 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin7 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcin8 vgp outn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* INPUT SWITCHES
* Bottom plates open on p1d, after the top plates, so only the p1 switch injects.
xsip inp bp p1d vdd vss bootswitch
xsin inn bn p1d vdd vss bootswitch

* DAC SWITCHES
* q = 1 puts vrefp on the positive side and vrefn on the negative side.
xsdpp vrefp bp d1 vdd vss bootswitch
xsdnp vrefp bn d0 vdd vss bootswitch
xmdpn bp d0 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VGS 0.9 V at 1.4 V, 12 ns from 1.15 V at slow_cold
xmdnn bn d1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP-PLATE SWITCHES
* Every top plate sits at vss, so plain nfets with VGS = VDD do.
xmtp1 tp p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn1 tn p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtp2 tp p2 vgn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn2 tn p2 vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
* Bottom plates carry the MIM bottom-plate parasitic, about 5 % of Cs.
cw_bp bp vss {20e-15 + 0.05*4*2e-15*(unit+0.15)*(unit+0.15)}
cw_bn bn vss {20e-15 + 0.05*4*2e-15*(unit+0.15)*(unit+0.15)}
cw_tp tp vss 10f
cw_tn tn vss 10f
cw_vgp vgp vss 20f
cw_vgn vgn vss 20f
cw_outp outp vss {30e-15 + 0.05*8*2e-15*(unit+0.15)*(unit+0.15)}
cw_outn outn vss {30e-15 + 0.05*8*2e-15*(unit+0.15)*(unit+0.15)}
.ends int_network

* Fully differential integrator
.subckt integrator inp inn outp outn vrefp vrefn p1 p1b p1d p2 p2b d1 d0
+ vbp vrep vren vbd icm vdd vss unit=11.03
xnet inp inn vgp vgn outp outn vrefp vrefn p1 p1d p2 d1 d0 vdd vss int_network unit={unit}

* AMPLIFIER
* Ci from outp returns to inn, so outp integrates the positive side's Cs (vinp - vref).
* The sense inputs and the output-stage supplies are joined here, outside the drawn amp.
xamp vgp vgn outp outn outp outn vdd vdd vbp vrep vren vbd icm vrefp vrefn p1 p1b p2 p2b vdd vss amp
.ends integrator
