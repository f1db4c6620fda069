first integrator from power-up at zero input, quiescent current and common mode at 150 us, then offset with an alternating DAC
.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp

* INPUT
vin_src in_board 0 pwl(0 0 10u {vcm})
rinp in_board inp 1k
rinn in_board inn 1k

* DECISIONS
* q and qb both high keep d1 and d0 low, so the DAC is off through start-up. From cycle 144 q
* alternates, 20 ns after each rising clock edge as the comparator's bit would, and the DAC's
* charge cancels over every pair of cycles.
.param tdac={10u+144/fclk+20n}
.csparam period = {1/fclk}
vq_src q_board 0 pwl(0 0 10u {vdd})
vqsw q_board2 q_board pulse(0 {-vdd} {tdac} 2n 2n {1/fclk-2n} {2/fclk})
rq q_board2 q 100
vqb_src qb_board 0 pwl(0 0 10u {vdd})
vqbsw qb_board2 qb_board pulse(0 {-vdd} {tdac+1/fclk} 2n 2n {1/fclk-2n} {2/fclk})
rqb qb_board2 qb 100

* INTEGRATOR
* The amp is placed with its own network so that each output stage's supply is read through a 0 V
* source, and the sense inputs are joined to the outputs as in the integrator.
xphases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phases
xbias ibias vbp vrep vren vbd icm1 icm2 vdd 0 bias
xdac q qb p2d d1 d1b d0 d0b vdd 0 dac_driver
xnet inp inn vgp vgn outp outn vrefp vrefn p1 p1d p2 d1 d0 vdd 0 int_network unit=11.03
xamp vgp vgn outp outn outp outn vddp vddn vbp vrep vren vbd icm1 vrefp vrefn p1 p1b p2 p2b vdd 0 amp
viqp vdd vddp 0
viqn vdd vddn 0
cw_d1 d1 0 50f
cw_d0 d0 0 50f

* NEXT STAGE
* The second integrator's input switches and sampling caps, top plates at vss.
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

.control
set num_threads=1
save v(outp) v(outn) v(vrefp) v(vrefn) i(viqp) i(viqn)
+ v(xamp.xop.xp) v(xamp.xop.yp) v(xamp.xop.cap_ap) v(xamp.xop.cap_bp)
+ v(xamp.xop.xn) v(xamp.xop.yn) v(xamp.xop.cap_an) v(xamp.xop.cap_bn)
tran 10n 182.4u

* ONE CLOCK PERIOD ENDING AT 150 US
let iq_p = i(viqp)
let iq_n = i(viqn)
let cm = (v(outp) + v(outn))/2
meas tran iq_p_avg avg iq_p from=149.0234375u to=150u
meas tran iq_n_avg avg iq_n from=149.0234375u to=150u
meas tran cm_avg avg cm from=149.0234375u to=150u
let refcm = (v(vrefp) + v(vrefn))/2
meas tran cm_ref avg refcm from=149.0234375u to=150u
let iq_ratio_p = iq_p_avg/15e-6
let iq_ratio_n = iq_n_avg/15e-6
let cm_error_mv = 1000*abs(cm_avg - cm_ref)
echo "iq_ratio_p = $&iq_ratio_p"
echo "iq_ratio_n = $&iq_ratio_n"
echo "cm_error_mv = $&cm_error_mv"

* BATTERY REFRESH IN THE P1 OF CYCLE 2
* Share of the difference between Cb and Ca that one p1 removes, while the error is still large.
let battery_p = (v(xamp.xop.yp) - v(xamp.xop.xp)) - (v(xamp.xop.cap_bp) - v(xamp.xop.cap_ap))
let battery_n = (v(xamp.xop.yn) - v(xamp.xop.xn)) - (v(xamp.xop.cap_bn) - v(xamp.xop.cap_an))
let t_before = 10u + 2*period
let t_after = 10u + 2.5*period - 2n
meas tran battery_p_before find battery_p at=$&t_before
meas tran battery_p_after find battery_p at=$&t_after
meas tran battery_n_before find battery_n at=$&t_before
meas tran battery_n_after find battery_n at=$&t_after
let refresh_fraction_p = 1 - abs(battery_p_after/battery_p_before)
let refresh_fraction_n = 1 - abs(battery_n_after/battery_n_before)
let battery_error_p_mv = 1000*battery_p_before
echo "battery_error_p_mv = $&battery_error_p_mv"
echo "refresh_fraction_p = $&refresh_fraction_p"
echo "refresh_fraction_n = $&refresh_fraction_n"

* UNTRIMMED OFFSET
* Drift of the differential output over 32 cycles of alternating DAC, each cycle adding
* Cs1/Ci1 = 0.5 times the input-referred offset. Read late in p1, before each transfer.
let diff = v(outp) - v(outn)
let t_start = 10u + 144.45*period
let t_end = 10u + 176.45*period
meas tran drift_start find diff at=$&t_start
meas tran drift_end find diff at=$&t_end
let offset_mv = 1000*(drift_end - drift_start)/(32*0.5)
echo "offset_mv = $&offset_mv"
.endc
.end
