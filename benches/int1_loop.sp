.param unit=11.03

* INPUT
vin_src in_board 0 dc {vcm} pwl(0 0 10u {vcm})
rinp in_board inp 1k
rinn in_board inn 1k

* NEXT STAGE
* Top plates sit at vss in p1 and at the second virtual ground, also vss, in p2.
xs2p outp_l l2p p1d vdd 0 bootswitch
xs2n outn_l l2n p1d vdd 0 bootswitch
xc2p1 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p2 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p3 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p4 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n1 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n2 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n3 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n4 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
rfix_xs2p xs2p.top fix_xs2p 1e9
bfix_xs2p fix_xs2p 0 v = v(xs2p.bottom) + v(off_xs2p)
voff_xs2p off_xs2p 0 0
rfix_xs2n xs2n.top fix_xs2n 1e9
bfix_xs2n fix_xs2n 0 v = v(xs2n.bottom) + v(off_xs2n)
voff_xs2n off_xs2n 0 0

.control
set boosted_load = ( xs2p xs2n )
.endc

.include benches/loop.sp
