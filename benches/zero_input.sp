modulator at zero input from power-up, 32 start-up and 256 counted cycles
.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp
.include cells/modulator.sp

* INPUT
vinp_src inp_board 0 pwl(0 0 10u {vcm})
rinp inp_board inp 1k
vinn_src inn_board 0 pwl(0 0 10u {vcm})
rinn inn_board inn 1k

xdut inp inn vrefp vrefn ibias clk bit vdd 0 modulator
cbit bit 0 20f

.control
set num_threads=1
* At the default reltol the comparator's latch can settle into the wrong state within one step
* near a small input, so the whole modulator runs at reltol 1e-4.
option reltol=1e-4
set wr_singlescale
save v(bit) v(xdut.d1) v(xdut.d0)
tran 10n 291.30u

* DAC DECODING
* min(d1, d0) over the whole run: both high would short vrefp to vrefn.
let both = (v(xdut.d1) + v(xdut.d0) - abs(v(xdut.d1) - v(xdut.d0)))/2
meas tran dac_overlap_v max both from=10u to=291.25u
echo "dac_overlap_v = $&dac_overlap_v"

wrdata bit.txt v(bit)
.endc
.end
