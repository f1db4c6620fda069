modulator, 4 kHz tone at -6 dBFS, 32 start-up and 256 counted cycles
.include benches/board.sp
.include benches/clock.sp
.include cells/integrator.sp
.include cells/amp.sp
.include cells/modulator.sp

* INPUT
vinp_dc inp_dc 0 pwl(0 0 10u {vcm})
vinp_src inp_board inp_dc sin(0 0.125 4k 10u)
rinp inp_board inp 1k
vinn_dc inn_dc 0 pwl(0 0 10u {vcm})
vinn_src inn_board inn_dc sin(0 -0.125 4k 10u)
rinn inn_board inn 1k

xdut inp inn vrefp vrefn ibias clk bit vdd 0 modulator
cbit bit 0 20f

.control
set num_threads=1
* At the default reltol the comparator's latch can settle into the wrong state within one step
* near a small input, so the whole modulator runs at reltol 1e-4.
option reltol=1e-4
set wr_singlescale
save v(bit)
tran 10n 291.30u

wrdata bit.txt v(bit)
.endc
.end
