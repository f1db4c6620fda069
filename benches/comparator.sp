comparator offset and hysteresis from a slow differential ramp, up and then down, near 0.75 V
.include benches/board.sp

* RAMP
* From lo to hi and back, over ramp_cycles clock cycles each way. A coarse pass at 1 mV a cycle
* finds both flips, and a fine pass over a few mV around them sets the figures.
.param lo=-32m hi=32m ramp_cycles=64
.param period={1/fclk}
.param tramp={10u + 2*period}
vinp_src inp_board 0 pwl(0 0 10u {vcm+lo/2} {tramp} {vcm+lo/2} {tramp+ramp_cycles*period} {vcm+hi/2} {tramp+2*ramp_cycles*period} {vcm+lo/2})
vinn_src inn_board 0 pwl(0 0 10u {vcm-lo/2} {tramp} {vcm-lo/2} {tramp+ramp_cycles*period} {vcm-hi/2} {tramp+2*ramp_cycles*period} {vcm-lo/2})
rinp inp_board inp 1k
rinn inn_board inn 1k
vperiod nperiod 0 {period}

* STROBE
* High for the first half of each cycle, first rising edge at 10 us
vstrobe_src strobe_board 0 pulse(0 {vdd} 10u 2n 2n {0.5*period-2n} {period})
rstrobe strobe_board strobe 100

* COMPARATOR AND ITS LOAD
* dac_driver is held idle and only loads q and qb.
xcomp inp inn strobe q qb vdd 0 comparator
xdac q qb 0 d1 d1b d0 d0b vdd 0 dac_driver

* WIRE LOAD
cw_inp inp 0 20f
cw_inn inn 0 20f
cw_strobe strobe 0 20f
cw_q q 0 20f
cw_qb qb 0 10f
cw_d1 d1 0 50f
cw_d0 d0 0 50f

* Near the threshold the latch decides at random at the default reltol, and 1e-4 still leaves a
* band of about 0.1 mV. The fine pass sets 1e-5 after reset, because reset restores these options.
.options reltol=1e-4

.control
set num_threads=1
save v(inp_board) v(inn_board) v(strobe) v(q) v(vdd) v(nperiod)

* COARSE PASS
tran 10n 139u
let period = v(nperiod)[0]
let half = v(vdd)[length(v(vdd))-1]/2
let vin = v(inp_board) - v(inn_board)
let rate = 1m
meas tran coarse_up when v(q)=half rise=1 from=12u
meas tran coarse_down when v(q)=half fall=1 from=coarse_up
let cycle_up = floor((coarse_up - 10u)/period)
let cycle_down = floor((coarse_down - 10u)/period)
let edge_up = 10u + cycle_up*period
let edge_down = 10u + cycle_down*period
let edge_up_end = edge_up + period/2
let edge_down_end = edge_down + period/2
meas tran coarse_sample_up when v(strobe)=half rise=1 from=$&edge_up to=$&edge_up_end
meas tran coarse_sample_down when v(strobe)=half rise=1 from=$&edge_down to=$&edge_down_end
meas tran coarse_vin_up find vin at=coarse_sample_up
meas tran coarse_vin_down find vin at=coarse_sample_down

* FINE PASS
* The up flip lies within one coarse step below its sample and the down flip within one above.
let fine_low = coarse_vin_up - rate
let fine_low = fine_low + (coarse_vin_down - fine_low)*(coarse_vin_down lt fine_low) - 0.5m
let fine_high = coarse_vin_down + rate
let fine_high = fine_high + (coarse_vin_up - fine_high)*(coarse_vin_up gt fine_high) + 0.5m
let fine_rate = (fine_high - fine_low)/64
set fine_lo = "$&fine_low"
set fine_hi = "$&fine_high"
set fine_step = "$&fine_rate"
alterparam lo=$fine_lo
alterparam hi=$fine_hi
reset
option reltol=1e-5
tran 10n 139u
let half = v(vdd)[length(v(vdd))-1]/2
let vin = v(inp_board) - v(inn_board)
let period = v(nperiod)[0]
meas tran fine_up when v(q)=half rise=1 from=12u
meas tran fine_down when v(q)=half fall=1 from=fine_up
let cycle_up = floor((fine_up - 10u)/period)
let cycle_down = floor((fine_down - 10u)/period)
let edge_up = 10u + cycle_up*period
let edge_down = 10u + cycle_down*period
let edge_up_end = edge_up + period/2
let edge_down_end = edge_down + period/2
meas tran fine_sample_up when v(strobe)=half rise=1 from=$&edge_up to=$&edge_up_end
meas tran fine_sample_down when v(strobe)=half rise=1 from=$&edge_down to=$&edge_down_end
meas tran fine_vin_up find vin at=fine_sample_up
meas tran fine_vin_down find vin at=fine_sample_down

* FLIP POINTS
* Each flip lies between its sample and the previous cycle's, half a step back.
let step = $fine_step
let flip_up = fine_vin_up - step/2
let flip_down = fine_vin_down + step/2
let offset_mv = 1000*(flip_up + flip_down)/2
let hysteresis_mv = 1000*(flip_up - flip_down)
let resolution_mv = 1000*step
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
