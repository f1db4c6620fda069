first integrator's output common mode with the outputs held 0.4 V apart, both polarities
.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp

* INPUTS
* 0.3 V differential into one integrator and -0.3 V into the other, from power-up.
vinp_src inp_board 0 pwl(0 0 10u {vcm+0.15})
rinp inp_board inp 1k
vinn_src inn_board 0 pwl(0 0 10u {vcm-0.15})
rinn inn_board inn 1k
rinp2 inn_board inp2 1k
rinn2 inp_board inn2 1k

* DAC
* Off except in the integration phase of cycle 150, where it takes vrefn on the positive side, so
* Cs1 (vin - vref) moves the outputs 0.4 V apart and leaves them there.
vd0_src d0_board 0 pwl(0 0 {10u+150.5/fclk+6n} 0 {10u+150.5/fclk+8n} {vdd} {10u+151/fclk-8n} {vdd} {10u+151/fclk-6n} 0)
rd0 d0_board d0 100

xphases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phases
xbias ibias vbp vrep vren vbd icm1 icm2 vdd 0 bias
xpos inp inn outp outn vrefp vrefn p1 p1b p1d p2 p2b 0 d0 vbp vrep vren vbd icm1 vdd 0 integrator unit=11.03
xneg inp2 inn2 outp2 outn2 vrefp vrefn p1 p1b p1d p2 p2b d0 0 vbp vrep vren vbd icm2 vdd 0 integrator unit=11.03

* NEXT STAGE
xs2p outp l2p p1d vdd 0 bootswitch
xs2n outn l2n p1d vdd 0 bootswitch
xs3p outp2 l3p p1d vdd 0 bootswitch
xs3n outn2 l3n p1d vdd 0 bootswitch
xc2p 0 l2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n 0 l2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p 0 l3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n 0 l3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
set num_threads=1
save v(outp) v(outn) v(outp2) v(outn2) v(vrefp) v(vrefn)
tran 10n 190.7u

* ONE CLOCK PERIOD, 34 CYCLES AFTER THE STEP
let dpos = v(outp) - v(outn)
let dneg = v(outp2) - v(outn2)
meas tran diff_pos avg dpos from=189.7u to=190.6765625u
meas tran diff_neg avg dneg from=189.7u to=190.6765625u
let cmpos = (v(outp) + v(outn))/2
let cmneg = (v(outp2) + v(outn2))/2
let refcm = (v(vrefp) + v(vrefn))/2
meas tran cm_pos avg cmpos from=189.7u to=190.6765625u
meas tran cm_neg avg cmneg from=189.7u to=190.6765625u
meas tran cm_ref avg refcm from=189.7u to=190.6765625u
let cm_error_pos_mv = 1000*(cm_pos - cm_ref)
let cm_error_neg_mv = 1000*(cm_neg - cm_ref)
let cm_held_pos_mv = abs(cm_error_pos_mv)
let cm_held_neg_mv = abs(cm_error_neg_mv)
echo "held_diff_pos_v = $&diff_pos"
echo "held_diff_neg_v = $&diff_neg"
echo "cm_held_pos_mv = $&cm_held_pos_mv"
echo "cm_held_neg_mv = $&cm_held_neg_mv"
echo "cm_error_pos_mv = $&cm_error_pos_mv"
echo "cm_error_neg_mv = $&cm_error_neg_mv"
.endc
.end
