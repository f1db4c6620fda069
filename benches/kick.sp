second integrator's CMFB refresh kick at the comparator input, strobe against p1
.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp

* FIRST INTEGRATOR'S OUTPUTS
* 0.1 V differential through the first amp's output resistance
vv1p_src v1p_board 0 pwl(0 0 10u {vcm+0.05})
vv1n_src v1n_board 0 pwl(0 0 10u {vcm-0.05})
rv1p v1p_board v1p 1k
rv1n v1n_board v1n 1k

xphases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phases
xbias ibias vbp vrep vren vbd icm1 icm2 vdd 0 bias
xint2 v1p v1n v2p v2n vrefp vrefn p1 p1b p1d p2 p2b d1 d0 vbp vrep vren vbd icm2 vdd 0 integrator unit=5.44

* QUANTIZER AND DAC
* xcomp closes a first-order loop as in the modulator. xold is clocked by p1, as before the
* strobe was added, and only watches the same outputs.
xcomp v2p v2n strobe bit qb vdd 0 comparator
xold v2p v2n p1 oldbit oldqb vdd 0 comparator
xdac bit qb p2d d1 d1b d0 d0b vdd 0 dac_driver

* WIRE LOAD
* The modulator's phase lines and outputs
cw_p1 p1 0 80f
cw_p1b p1b 0 60f
cw_p1d p1d 0 60f
cw_p1db p1db 0 5f
cw_p2 p2 0 80f
cw_p2b p2b 0 60f
cw_p2d p2d 0 20f
cw_p2db p2db 0 5f
cw_strobe strobe 0 20f
cw_d1 d1 0 50f
cw_d1b d1b 0 5f
cw_d0 d0 0 50f
cw_d0b d0b 0 5f
cw_v1p v1p 0 20f
cw_v1n v1n 0 20f
cw_v2p v2p 0 20f
cw_v2n v2n 0 20f
cw_bit bit 0 20f
cw_qb qb 0 10f
cw_oldbit oldbit 0 20f
cw_oldqb oldqb 0 10f
cw_vbp vbp 0 40f
cw_vrep vrep 0 40f
cw_vren vren 0 40f
cw_vbd vbd 0 40f
cw_icm2 icm2 0 20f

* GATE LOAD
* The first integrator's switch gates, so the phase edges are as slow as in the modulator
xgp1n 0 p1 0 0 sky130_fd_pr__nfet_01v8 w=10.72 l=0.15 ad=3.11 as=3.11 pd=21.74 ps=21.74
xgp1p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgp1bn 0 p1b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgp1dn 0 p1d 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.74 ps=3.74
xgp1dp vdd p1d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgp2n 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=11.56 l=0.15 ad=3.35 as=3.35 pd=23.42 ps=23.42
xgp2p vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

vperiod nperiod 0 {1/fclk}

* DECISION WINDOW
* A third comparator on the strobe sees a fixed 0.05 mV, half the offset bench's resolution. The
* time its latch takes to split is the window in which a decision that close to the threshold
* is still open.
vprobep_src probep_board 0 pwl(0 0 10u {vcm+25u})
vproben_src proben_board 0 pwl(0 0 10u {vcm-25u})
rprobep probep_board probep 1k
rproben proben_board proben 1k
xprobe probep proben strobe probebit probeqb vdd 0 comparator
cw_probebit probebit 0 20f
cw_probeqb probeqb 0 10f

* The comparators decide at random near their threshold at the default reltol.
.options reltol=1e-4

.control
set num_threads=1
save v(v2p) v(v2n) v(p1) v(p2) v(strobe) v(vdd) v(nperiod) v(xprobe.outp) v(xprobe.outn)
tran 10n 50.5u

let period = v(nperiod)[0]
let probe_split = abs(v(xprobe.outp) - v(xprobe.outn))
let half = v(vdd)[length(v(vdd))-1]/2
let vout = v(v2p) - v(v2n)
define vmax(x, y) x + (y - x)*(y gt x)
let new_kick = 0
let old_kick = 0
let full_kick = 0

* KICK IN EACH DECISION WINDOW
* The input's largest excursion within the window after each clock crosses VDD/2, from its value
* at that crossing, once the battery and the common mode have settled. The peak is taken from the
* end of the integration phase (p2 falling).
let k = 30
while k < 40
  let tk = 10u + k*period
  let tm = tk + period/2
  meas tran end_p2 when v(p2)=half fall=1 from=$&tk to=$&tm
  meas tran strobe_edge when v(strobe)=half rise=1 from=$&tk to=$&tm
  meas tran p1_edge when v(p1)=half rise=1 from=$&tk to=$&tm
  meas tran probe_decision when probe_split=half rise=1 from=$&strobe_edge to=$&tm
  let window = probe_decision - strobe_edge
  meas tran out_held find vout at=end_p2
  meas tran out_strobe find vout at=strobe_edge
  meas tran out_p1 find vout at=p1_edge
  let new_end = strobe_edge + window
  let old_end = p1_edge + window
  let full_end = tk + 100n
  meas tran new_high max vout from=$&strobe_edge to=$&new_end
  meas tran new_low min vout from=$&strobe_edge to=$&new_end
  meas tran old_high max vout from=$&p1_edge to=$&old_end
  meas tran old_low min vout from=$&p1_edge to=$&old_end
  meas tran out_high max vout from=$&end_p2 to=$&full_end
  meas tran out_low min vout from=$&end_p2 to=$&full_end
  let new_kick = vmax(new_kick, vmax(new_high - out_strobe, out_strobe - new_low))
  let old_kick = vmax(old_kick, vmax(old_high - out_p1, out_p1 - old_low))
  let full_kick = vmax(full_kick, vmax(out_high - out_held, out_held - out_low))
  let k = k + 1
end

let kick_strobe_mv = 1000*new_kick
let kick_p1_mv = 1000*old_kick
let kick_peak_mv = 1000*full_kick
let window_ns = 1e9*window
echo "kick_strobe_mv = $&kick_strobe_mv"
echo "kick_p1_mv = $&kick_p1_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "window_ns = $&window_ns"
.endc
.end
