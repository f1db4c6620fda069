first integrator's output common mode kicked at the start of an integration phase, against an unkicked copy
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
xkick inp inn outp outn vrefp vrefn p1 p1b p1d p2 p2b 0 0 vbp vrep vren vbd icm1 vdd 0 integrator unit=11.03
xref inp inn refp refn vrefp vrefn p1 p1b p1d p2 p2b 0 0 vbp vrep vren vbd icm2 vdd 0 integrator unit=11.03

* NEXT STAGES
xs2p outp l2p p1d vdd 0 bootswitch
xs2n outn l2n p1d vdd 0 bootswitch
xs3p refp l3p p1d vdd 0 bootswitch
xs3n refn l3n p1d vdd 0 bootswitch
xc2p 0 l2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n 0 l2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p 0 l3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n 0 l3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* KICK
* A 1 V step through 15 fF into each output, 10 ns after the clock falls into cycle 40's
* integration phase, moves the output common mode by about 20 mV before the loop answers.
* The copy carries the same capacitors from a quiet node.
.param tkick={10u+40.5/fclk+10n}
.csparam kick_time = {10u+40.5/fclk+10n}
.csparam tstop = {10u+41.5/fclk}
vkick kick 0 pwl(0 0 {tkick} 0 {tkick+1n} 1)
vquiet quiet 0 0
xckp outp kick sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xckn outn kick sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcrp refp quiet sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcrn refn quiet sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.control
set num_threads=1
save v(outp) v(outn) v(refp) v(refn)
tran 10n $&tstop
let error = (v(outp) + v(outn))/2 - (v(refp) + v(refn))/2
let t_check = kick_time + 440n
meas tran residual find error at=$&t_check

* PEAK, THEN THE LARGEST SWING BACK PAST ZERO
let window = (time ge kick_time) and (time le t_check)
let peak = vecmax(error*window)
let at_peak = window and (error ge peak)
let t_peak = vecmax(time*at_peak)
let after = window and (time ge t_peak)
let trough = vecmin(error*after)
let peak_mv = 1000*peak
let overshoot_pct = -100*trough/peak
let residual_mv = 1000*abs(residual)
echo "peak_mv = $&peak_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "residual_mv = $&residual_mv"
.endc
.end
