.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp
.param period={1/fclk}

* INPUT AND DECISIONS
* Each cycle moves the differential output by 0.5 (vin - vref), where vref is +0.5 V with q high.
* Cycles 0 to 23: 0.5 V in with q high, so the outputs hold while the battery and the CMFB settle.
* Cycles 24 to 27: -0.5 V in with q high, then 0.5 V with q low, twice. Each side steps 0.25 V
*   and back, a full-scale input against the opposite DAC level.
* Cycles 28 to 47: 0.3 V in, 50 mV a side a cycle, outp down into its rail from wherever the
*   power-up left it.
* Cycles 48 to 83: 0.7 V in, 50 mV a side a cycle, outp up across the whole range into the other.
* Cycles 84 to 119: 0.3 V in again, outp back down across the whole range into its low rail.
* The input changes in p2, while its switches are open.
vinp_src inp_board 0 pwl(
+ 0 0 10u {vcm+0.25} {10u+23.75*period} {vcm+0.25} {10u+23.75*period+2n} {vcm-0.25}
+ {10u+24.75*period} {vcm-0.25} {10u+24.75*period+2n} {vcm+0.25} {10u+25.75*period} {vcm+0.25} {10u+25.75*period+2n} {vcm-0.25}
+ {10u+26.75*period} {vcm-0.25} {10u+26.75*period+2n} {vcm+0.25} {10u+27.75*period} {vcm+0.25} {10u+27.75*period+2n} {vcm+0.15}
+ {10u+47.75*period} {vcm+0.15} {10u+47.75*period+2n} {vcm+0.35}
+ {10u+83.75*period} {vcm+0.35} {10u+83.75*period+2n} {vcm+0.15}
+ )
vinn_src inn_board 0 pwl(
+ 0 0 10u {vcm-0.25} {10u+23.75*period} {vcm-0.25} {10u+23.75*period+2n} {vcm+0.25}
+ {10u+24.75*period} {vcm+0.25} {10u+24.75*period+2n} {vcm-0.25} {10u+25.75*period} {vcm-0.25} {10u+25.75*period+2n} {vcm+0.25}
+ {10u+26.75*period} {vcm+0.25} {10u+26.75*period+2n} {vcm-0.25} {10u+27.75*period} {vcm-0.25} {10u+27.75*period+2n} {vcm-0.15}
+ {10u+47.75*period} {vcm-0.15} {10u+47.75*period+2n} {vcm-0.35}
+ {10u+83.75*period} {vcm-0.35} {10u+83.75*period+2n} {vcm-0.15}
+ )
rinp inp_board inp 1k
rinn inn_board inn 1k
vq_src q_board 0 pwl(
+ 0 0 10u {vdd} {10u+25*period+10n} {vdd} {10u+25*period+12n} 0
+ {10u+26*period+10n} 0 {10u+26*period+12n} {vdd} {10u+27*period+10n} {vdd} {10u+27*period+12n} 0
+ {10u+28*period+10n} 0 {10u+28*period+12n} {vdd}
+ )
vqb_src qb_board 0 pwl(
+ 0 0 10u 0 {10u+25*period+10n} 0 {10u+25*period+12n} {vdd}
+ {10u+26*period+10n} {vdd} {10u+26*period+12n} 0 {10u+27*period+10n} 0 {10u+27*period+12n} {vdd}
+ {10u+28*period+10n} {vdd} {10u+28*period+12n} 0
+ )
rq q_board q 100
rqb qb_board qb 100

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

vperiod nperiod 0 {period}

* The range edges are read from 0.2 mV changes in 50 mV steps.
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(xint.vgp) v(xint.vgn) v(vdd) v(nperiod)

tran 10n $&tstop
let period = v(nperiod)[0]
define vmin(x, y) x + (y - x)*(y lt x)
define vmax(x, y) x + (y - x)*(y gt x)

* SLEW
* Steepest 5 ns chord of each output in the direction of its step, in the integration phases of
* cycles 24 to 27, worst of rise and fall. When p2 closes, the bottom-plate step pulls the common
* mode of the virtual grounds down by about 0.15 V, and each output first jumps 0.06 to 0.2 V the
* wrong way through Ci. The jump then unwinds with the virtual grounds and the pair's tail, at
* about 1.5 times what the first stage can slew. The search therefore starts only where
* the output, past its wrong-way extreme, is back at its level from before the phase edge and
* the virtual grounds' common mode is back within 10 mV of its level in p1. The 5 ns chord keeps
* a single solver step from setting the figure. The steepest chord from the output's return alone,
* with the unwinding jump in it, is printed for information as the rebound.
let width = 5n
let out_p = v(outp)
let out_n = v(outn)
let ground_cm = (v(xint.vgp) + v(xint.vgn))/2
let samples = length(time)
foreach side p n
  let slew_{$side} = 1e3
  let rebound_{$side} = 1e3
  let k = 24
  while k < 28
    let t_start = 10u + (k + 0.5)*period
    let t_end = 10u + (k + 1)*period - 5n
    let first = floor(mean(time lt t_start)*samples + 0.5)
    let last = floor(mean(time le t_end)*samples + 0.5) - 1
    let out = out_{$side}
    let direction = 2*(out[last] gt out[first]) - 1

    * WRONG-WAY EXTREME
    let lowest = 0
    let extreme = first
    let i = first
    while i <= last
      let progress = direction*(out[i] - out[first])
      if progress < lowest
        let lowest = progress
        let extreme = i
      end
      let i = i + 1
    end

    * OUTPUT BACK AT ITS LEVEL, VIRTUAL GROUNDS RECOVERED
    let returned = extreme
    let i = last
    while i >= extreme
      if direction*(out[i] - out[first]) < 0
        let returned = i + 1
        let i = extreme
      end
      let i = i - 1
    end
    let begin = returned
    let i = last
    while i >= first
      if abs(ground_cm[i] - ground_cm[first]) > 10m
        let begin = vmax(begin, i + 1)
        let i = first
      end
      let i = i - 1
    end

    * CHORDS
    let best = 0
    let best_rebound = 0
    let j = returned
    let i = returned
    while i < last
      let target = time[i] + width
      if target > t_end
        let i = last
      else
        while time[j + 1] < target
          let j = j + 1
        end
        let fraction = (target - time[j])/(time[j + 1] - time[j])
        let value = out[j] + (out[j + 1] - out[j])*fraction
        let rate = direction*(value - out[i])/width
        let best_rebound = vmax(best_rebound, rate)
        if i >= begin
          let best = vmax(best, rate)
        end
        let i = i + 1
      end
    end
    let slew_{$side} = vmin(slew_{$side}, best/1e6)
    let rebound_{$side} = vmin(rebound_{$side}, best_rebound/1e6)
    let k = k + 1
  end
end

* STEP TIME, 20 % TO 80 %
* 20 % to 80 % of each side's step in the integration phases of cycles 24 to 27. When p2 closes
* the outputs first glitch and jump the wrong way through Ci, so the step is timed from the last
* passage through its 20 % level to the first through 80 % after it.
let step_p = 1e3
let step_n = 1e3
let k = 24
while k < 28
  let t_start = 10u + (k + 0.5)*period
  let t_end = 10u + (k + 1)*period - 5n
  meas tran p_start find v(outp) at=$&t_start
  meas tran p_end find v(outp) at=$&t_end
  meas tran n_start find v(outn) at=$&t_start
  meas tran n_end find v(outn) at=$&t_end
  let p_20 = p_start + 0.2*(p_end - p_start)
  let p_80 = p_start + 0.8*(p_end - p_start)
  let n_20 = n_start + 0.2*(n_end - n_start)
  let n_80 = n_start + 0.8*(n_end - n_start)
  if p_end < p_start
    set p_edge = fall
    set n_edge = rise
  else
    set p_edge = rise
    set n_edge = fall
  end
  meas tran tp_20 when v(outp)=$&p_20 $p_edge=LAST from=$&t_start to=$&t_end
  meas tran tp_80 when v(outp)=$&p_80 $p_edge=1 from=$&tp_20 to=$&t_end
  meas tran tn_20 when v(outn)=$&n_20 $n_edge=LAST from=$&t_start to=$&t_end
  meas tran tn_80 when v(outn)=$&n_80 $n_edge=1 from=$&tn_20 to=$&t_end
  let step_p = vmin(step_p, 0.6*abs(p_end - p_start)/(tp_80 - tp_20)/1e6)
  let step_n = vmin(step_n, 0.6*abs(n_end - n_start)/(tn_80 - tn_20)/1e6)
  let k = k + 1
end

echo "slew_pos_v_per_us = $&slew_p"
echo "slew_neg_v_per_us = $&slew_n"
echo "step_20_80_pos_v_per_us = $&step_p"
echo "step_20_80_neg_v_per_us = $&step_n"
echo "rebound_pos_v_per_us = $&rebound_p"
echo "rebound_neg_v_per_us = $&rebound_n"
.endc
