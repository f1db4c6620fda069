dac_driver: d1 and d0 never high together, over normal decisions, equal q and qb, and slow resolutions
.include benches/board.sp
.param period={1/fclk}

* PHASE
vp2d_src p2d_board 0 pulse(0 {vdd} {10u+period/2+5n} 2n 2n {period/2-4n} {period})
rp2d p2d_board p2d 100

* DECISIONS
* Cycles 0 to 11: q low, high, low, both high, high, both low, low, slow to high from mid-supply
* across the p2d edge, slow to low likewise, high, low, high. Each change comes 10 ns into the
* cycle, as from the comparator, and the bit holds until the next clock edge.
vq_src q_board 0 pwl(
+ 0 0 10u 0 {10u+0*period+10n} 0 {10u+0*period+12n} 0
+ {10u+1*period+10n} 0 {10u+1*period+12n} {vdd} {10u+2*period+10n} {vdd} {10u+2*period+12n} 0
+ {10u+3*period+10n} 0 {10u+3*period+12n} {vdd} {10u+4*period+10n} {vdd} {10u+4*period+12n} {vdd}
+ {10u+5*period+10n} {vdd} {10u+5*period+12n} 0 {10u+6*period+10n} 0 {10u+6*period+12n} 0
+ {10u+7*period+10n} 0 {10u+7*period+12n} {vdd/2} {10u+7*period+period/2} {vdd/2} {10u+7*period+period/2+60n} {vdd}
+ {10u+8*period+10n} {vdd} {10u+8*period+12n} {vdd/2} {10u+8*period+period/2} {vdd/2} {10u+8*period+period/2+60n} 0
+ {10u+9*period+10n} 0 {10u+9*period+12n} {vdd} {10u+10*period+10n} {vdd} {10u+10*period+12n} 0
+ {10u+11*period+10n} 0 {10u+11*period+12n} {vdd}
+ )
vqb_src qb_board 0 pwl(
+ 0 0 10u {vdd} {10u+0*period+10n} {vdd} {10u+0*period+12n} {vdd}
+ {10u+1*period+10n} {vdd} {10u+1*period+12n} 0 {10u+2*period+10n} 0 {10u+2*period+12n} {vdd}
+ {10u+3*period+10n} {vdd} {10u+3*period+12n} {vdd} {10u+4*period+10n} {vdd} {10u+4*period+12n} 0
+ {10u+5*period+10n} 0 {10u+5*period+12n} 0 {10u+6*period+10n} 0 {10u+6*period+12n} {vdd}
+ {10u+7*period+10n} {vdd} {10u+7*period+12n} {vdd/2} {10u+7*period+period/2} {vdd/2} {10u+7*period+period/2+60n} 0
+ {10u+8*period+10n} 0 {10u+8*period+12n} {vdd/2} {10u+8*period+period/2} {vdd/2} {10u+8*period+period/2+60n} {vdd}
+ {10u+9*period+10n} {vdd} {10u+9*period+12n} 0 {10u+10*period+10n} 0 {10u+10*period+12n} {vdd}
+ {10u+11*period+10n} {vdd} {10u+11*period+12n} 0
+ )
rq q_board q 100
rqb qb_board qb 100

xdac q qb p2d d1 d1b d0 d0b vdd 0 dac_driver

* WIRE LOAD
* The modulator's DAC lines
cw_d1 d1 0 50f
cw_d1b d1b 0 5f
cw_d0 d0 0 50f
cw_d0b d0b 0 5f
cw_p2d p2d 0 20f

* GATE LOAD
* On each line, both integrators' vrefp bootswitch (0.84 um nfet, 3 um pfet at its on pin) and
* vrefn switch (4 um nfet_01v8_lvt)
xgd1n 0 d1 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.74 ps=3.74
xgd1p vdd d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgd1l 0 d1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgd0n 0 d0 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.74 ps=3.74
xgd0p vdd d0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgd0l 0 d0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

vperiod nperiod 0 {period}

.control
set num_threads=1
save v(d1) v(d0) v(vdd) v(nperiod)
tran 2n 21.8u
let period = v(nperiod)[0]

* OVERLAP
* min(d1, d0) at every instant after the supply is up
let both = (v(d1) + v(d0) - abs(v(d1) - v(d0)))/2
meas tran dac_overlap_v max both from=10u to=21.7u

* DRIVE
* The selected line in the middle of p2d, in the cycles with a clean decision
define vmin(x, y) x + (y - x)*(y lt x)
let drive = 10
foreach cycle 1 4 9 11
  let tmid = 10u + ($cycle + 0.75)*period
  meas tran high_d1 find v(d1) at=$&tmid
  let drive = vmin(drive, high_d1)
end
foreach cycle 0 2 6 10
  let tmid = 10u + ($cycle + 0.75)*period
  meas tran high_d0 find v(d0) at=$&tmid
  let drive = vmin(drive, high_d0)
end
let drive_v = drive
echo "drive_v = $&drive_v"
.endc
.end
