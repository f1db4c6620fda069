loop gain of the first integrator held in its sampling phase (p1 and p1d on)
.param sampling=1
.csparam tstop = 39.735u
.include benches/int1_loop.sp
.end
