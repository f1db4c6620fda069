loop gain of the second integrator held in its sampling phase (p1 and p1d on)
.param sampling=1
.csparam tstop = 39.735u
.include benches/int2_loop.sp
.end
