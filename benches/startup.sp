first integrator from power-up at zero input with the DAC held off, quiescent current and common mode at 150 us
.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp

* INPUT
vin_src in_board 0 pwl(0 0 10u {vcm})
rinp in_board inp 1k
rinn in_board inn 1k

xphases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phases
xbias ibias vbp vrep vren vbd icm1 icm2 vdd 0 bias
xint inp inn outp outn vrefp vrefn p1 p1b p1d p2 p2b 0 0 vbp vrep vren vbd icm1 vdd 0 integrator unit=11.03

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
save v(outp) v(outn) v(vrefp) v(vrefn)
+ @m.xint.xamp.xop.xmpp1.msky130_fd_pr__pfet_01v8[id] @m.xint.xamp.xop.xmpp2.msky130_fd_pr__pfet_01v8[id] @m.xint.xamp.xop.xmpp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xint.xamp.xop.xmpn1.msky130_fd_pr__pfet_01v8[id] @m.xint.xamp.xop.xmpn2.msky130_fd_pr__pfet_01v8[id] @m.xint.xamp.xop.xmpn3.msky130_fd_pr__pfet_01v8[id]
tran 10n 150.1u

* ONE CLOCK PERIOD ENDING AT 150 US
let iq_p = (@m.xint.xamp.xop.xmpp1.msky130_fd_pr__pfet_01v8[id] + @m.xint.xamp.xop.xmpp2.msky130_fd_pr__pfet_01v8[id] + @m.xint.xamp.xop.xmpp3.msky130_fd_pr__pfet_01v8[id])
let iq_n = (@m.xint.xamp.xop.xmpn1.msky130_fd_pr__pfet_01v8[id] + @m.xint.xamp.xop.xmpn2.msky130_fd_pr__pfet_01v8[id] + @m.xint.xamp.xop.xmpn3.msky130_fd_pr__pfet_01v8[id])
let cm = (v(outp) + v(outn))/2
meas tran iq_p_avg avg iq_p from=149.0234375u to=150u
meas tran iq_n_avg avg iq_n from=149.0234375u to=150u
meas tran cm_avg avg cm from=149.0234375u to=150u
let refcm = (v(vrefp) + v(vrefn))/2
meas tran cm_ref avg refcm from=149.0234375u to=150u
let iq_ratio_p = abs(iq_p_avg)/15e-6
let iq_ratio_n = abs(iq_n_avg)/15e-6
let cm_error_mv = 1000*abs(cm_avg - cm_ref)
echo "iq_ratio_p = $&iq_ratio_p"
echo "iq_ratio_n = $&iq_ratio_n"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
