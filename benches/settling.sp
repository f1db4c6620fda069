first integrator, 0.4 V differential output step in a stretched integration phase
.include benches/board.sp
.include cells/integrator.sp
.include cells/amp.sp

* CLOCK
* Normal until cycle 150, whose low half is stretched to the end of the run.
vclk_src clk_raw 0 pulse(0 {vdd} 10u 2n 2n {0.5/fclk-2n} {1/fclk})
bclk clk_board 0 v = time < 157.2168u ? v(clk_raw) : 0
rclk clk_board clk 100

* DECISIONS
* q is high in odd cycles up to 149, so the zero input keeps the outputs near zero and the
* stretched cycle 150 takes d0 to the end.
vq_src q_board 0 pulse(0 {vdd} {10u+1/fclk} 2n 2n {1/fclk-2n} {2/fclk} 75)
rq q_board q 100
* qb is the supply's ramp less the q pulses, so it starts at 0 V with vdd.
vqb_ramp qb_high 0 pwl(0 0 10u {vdd})
vqb_src qb_board qb_high pulse(0 {-vdd} {10u+1/fclk} 2n 2n {1/fclk-2n} {2/fclk} 75)
rqb qb_board qb 100

* INPUT
* 0.3 V differential from just before cycle 150, so Cs1 (vin - vref) steps the outputs by 0.4 V.
vinp_src inp_board 0 pwl(0 0 10u {vcm} 156.38u {vcm} 156.382u {vcm+0.15})
rinp inp_board inp 1k
vinn_src inn_board 0 pwl(0 0 10u {vcm} 156.38u {vcm} 156.382u {vcm-0.15})
rinn inn_board inn 1k

xphases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phases
xdac q qb p2d d1 d1b d0 d0b vdd 0 dac_driver
xbias ibias vbp vrep vren vbd icm1 icm2 vdd 0 bias
xint inp inn outp outn vrefp vrefn p1 p1b p1d p2 p2b d1 d0 vbp vrep vren vbd icm1 vdd 0 integrator unit=11.03

* NEXT STAGE
xs2p outp l2p p1d vdd 0 bootswitch
xs2n outn l2n p1d vdd 0 bootswitch
xc2p1 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p2 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p3 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p4 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n1 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n2 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n3 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n4 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* STEP CLAMP
* Its edges are breakpoints every 0.5 ns over the measured window, which holds the step there.
vclamp clamp 0 pulse(0 1 156.95u 0.5n 0.5n 0 1n 1400)
rclamp clamp 0 1meg
vhalf half 0 {vdd/2}

.control
set num_threads=1
option reltol=1e-4 vntol=1e-7
save v(outp) v(outn) v(p2d) v(half)
tran 10n 162u
meas tran t_window when v(p2d)=v(half) rise=1 from=156.9u
let t_check = t_window + 440n
let diff = v(outp) - v(outn)
meas tran out_check find diff at=t_check
meas tran out_final find diff at=161.9u
meas tran out_start find diff at=t_window
let step_v = out_final - out_start
let error_mv = 1000*abs(out_check - out_final)
echo "step_v = $&step_v"
echo "error_mv = $&error_mv"

* The model fits its slow tail to this step.
set wr_singlescale
wrdata step.txt diff
.endc
.end
