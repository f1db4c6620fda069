.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp
.include cells/modulator.sp

* INPUT
vinp_src inp_board 0 pwl(0 0 10u {vcm+0.1})
rinp inp_board inp 1k
vinn_src inn_board 0 pwl(0 0 10u {vcm-0.1})
rinn inn_board inn 1k

xdut inp inn vrefp vrefn ibias clk bit vdd 0 modulator
cbit bit 0 20f

.control
set num_threads=1
* At the default reltol the comparator's latch can settle into the wrong state within one step
* near a small input, so the whole modulator runs at reltol 1e-4.
option reltol=1e-4
set wr_singlescale
save v(bit) v(vdd) v(vrefp_board) v(vrefn_board) v(prm_ibias) i(vsup) i(vrefp_src) i(vrefn_src)
tran 10n 291.30u

* POWER OVER THE COUNTED CYCLES
meas tran isup avg i(vsup) from=41.25u to=291.25u
meas tran irefp avg i(vrefp_src) from=41.25u to=291.25u
meas tran irefn avg i(vrefn_src) from=41.25u to=291.25u
meas tran vsupply find v(vdd) at=291.0u
meas tran vpos find v(vrefp_board) at=291.0u
meas tran vneg find v(vrefn_board) at=291.0u
meas tran ibench find v(prm_ibias) at=291.0u
let power = vsupply*(-isup) + vpos*abs(irefp) + vneg*abs(irefn) + vsupply*ibench
let power_uw = power*1e6
echo "power_uw = $&power_uw"

wrdata bit.txt v(bit)
.endc
