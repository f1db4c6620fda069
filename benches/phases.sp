phases: non-overlap, delayed phases, integration window and bit timing, loaded as in the modulator
.include benches/board.sp
.include benches/clock.sp

xphases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phases

* QUANTIZER AND DAC
* The input swaps between +100 mV and -100 mV at each falling clock edge, so the bit changes every
* cycle whatever the offset.
vcompp_src compp_board 0 pulse({vcm-0.05} {vcm+0.05} {10u+0.5/fclk} 1n 1n {1/fclk-1n} {2/fclk})
vcompn_src compn_board 0 pulse({vcm+0.05} {vcm-0.05} {10u+0.5/fclk} 1n 1n {1/fclk-1n} {2/fclk})
rcompp compp_board compp 1k
rcompn compn_board compn 1k
xcomp compp compn strobe q qb vdd 0 comparator
xdac q qb p2d d1 d1b d0 d0b vdd 0 dac_driver

* WIRE LOAD
* The modulator's phase lines
cw_p1 p1 0 80f
cw_p1b p1b 0 60f
cw_p1d p1d 0 60f
cw_p1db p1db 0 5f
cw_p2 p2 0 80f
cw_p2b p2b 0 60f
cw_p2d p2d 0 20f
cw_p2db p2db 0 5f
cw_strobe strobe 0 20f
cw_q q 0 20f
cw_qb qb 0 10f
cw_d1 d1 0 50f
cw_d0 d0 0 50f

* GATE LOAD
* Both integrators' switch gates on each phase, summed into one device of the same total width.
* A bootswitch's on pin counts as 0.84 um of nfet and 3 um of pfet gate.
xgp1n 0 p1 0 0 sky130_fd_pr__nfet_01v8 w=21.44 l=0.15 ad=6.22 as=6.22 pd=43.46 ps=43.46 $ top plates, battery, sense, 4 bootswitches
xgp1p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgp1bn 0 p1b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.74 ps=3.74 $ sense dummies
xgp1dn 0 p1d 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 4 input bootswitches
xgp1dp vdd p1d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgp2n 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=23.12 l=0.15 ad=6.7 as=6.7 pd=46.82 ps=46.82 $ top plates, battery, vbd, vrefn, y dummies, 2 bootswitches
xgp2p vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TIMING
vperiod nperiod 0 {1/fclk}

.control
set num_threads=1
option reltol=1e-4
save v(clk) v(p1) v(p1d) v(p2) v(p2d) v(strobe) v(q) v(vdd) v(nperiod)
tran 5n 24u

let period = v(nperiod)[0]
let half = v(vdd)[length(v(vdd))-1]/2
let low = 0.2*half
define vmin(x, y) x + (y - x)*(y lt x)
define vmax(x, y) x + (y - x)*(y gt x)
let nonoverlap = 1
let p1d_min = 1
let p1d_max = 0
let p2d_min = 1
let p2d_max = 0
let window = 1
let lead = 1
let bit_min = 1
let bit_max = 0

* CYCLE BY CYCLE
* Non-overlap runs from the falling phase reaching 10 % of VDD to the rising phase leaving it.
let k = 2
while k < 13
  let tk = 10u + k*period
  let tm = tk + period/2
  let te = tk + period
  let ta = tk - 10n
  let tb = tk + 10n
  let tn = te + period/2
  meas tran clk_rise when v(clk)=half rise=1 from=$&ta to=$&tb
  meas tran p2_fall_low when v(p2)=low fall=1 from=$&tk to=$&tm
  meas tran p2_fall when v(p2)=half fall=1 from=$&tk to=$&tm
  meas tran p2d_fall when v(p2d)=half fall=1 from=$&tk to=$&tm
  meas tran p1_rise_low when v(p1)=low rise=1 from=$&tk to=$&tm
  meas tran p1_rise when v(p1)=half rise=1 from=$&tk to=$&tm
  meas tran strobe_rise when v(strobe)=half rise=1 from=$&tk to=$&tm
  meas tran bit_change when v(q)=half cross=1 from=$&tk to=$&tm
  meas tran p1_fall_low when v(p1)=low fall=1 from=$&tm to=$&te
  meas tran p1_fall when v(p1)=half fall=1 from=$&tm to=$&te
  meas tran p1d_fall when v(p1d)=half fall=1 from=$&tm to=$&te
  meas tran p2_rise_low when v(p2)=low rise=1 from=$&tm to=$&te
  meas tran p2d_rise when v(p2d)=half rise=1 from=$&tm to=$&te
  meas tran p2_fall_next when v(p2)=half fall=1 from=$&te to=$&tn
  let gap = vmin(p1_rise_low - p2_fall_low, p2_rise_low - p1_fall_low)
  let nonoverlap = vmin(nonoverlap, gap)
  let p1d_min = vmin(p1d_min, p1d_fall - p1_fall)
  let p1d_max = vmax(p1d_max, p1d_fall - p1_fall)
  let p2d_min = vmin(p2d_min, p2d_fall - p2_fall)
  let p2d_max = vmax(p2d_max, p2d_fall - p2_fall)
  let window = vmin(window, p2_fall_next - p2d_rise)
  let lead = vmin(lead, p1_rise - strobe_rise)
  let bit_min = vmin(bit_min, bit_change - clk_rise)
  let bit_max = vmax(bit_max, bit_change - clk_rise)
  let k = k + 1
end

let nonoverlap_ns = nonoverlap*1e9
let p1d_delay_min_ns = p1d_min*1e9
let p1d_delay_max_ns = p1d_max*1e9
let p2d_delay_min_ns = p2d_min*1e9
let p2d_delay_max_ns = p2d_max*1e9
let window_ns = window*1e9
let strobe_lead_ns = lead*1e9
let bit_delay_min_ns = bit_min*1e9
let bit_delay_max_ns = bit_max*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1d_delay_min_ns = $&p1d_delay_min_ns"
echo "p1d_delay_max_ns = $&p1d_delay_max_ns"
echo "p2d_delay_min_ns = $&p2d_delay_min_ns"
echo "p2d_delay_max_ns = $&p2d_delay_max_ns"
echo "window_ns = $&window_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "bit_delay_min_ns = $&bit_delay_min_ns"
echo "bit_delay_max_ns = $&bit_delay_max_ns"
.endc
.end
