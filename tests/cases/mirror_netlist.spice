* Hand-written for the wiring parser test: xop_xp and xop_xn agree, xcm_refp_top and xcm_refn_top do not
.subckt amp outp outn vss
X0 xop_xp xop_xn sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
Cw0 xop_xp vss 2.0e-14
Cw1 xop_xn vss 2.05e-14
Cw2 vss xop_xp 1.0e-15
Cw3 xop_xp outn 3.0e-16
Cw4 xop_xn outp 3.2e-16
Cw5 xcm_refp_top vss 11.6f
Cw6 xcm_refn_top vss 26.8f
Cw7 xcm_xbrp_top vss 5e-15
.ends amp
