loop gain of the second integrator held in its integration phase (p2, d1 on)
.param sampling=0
.csparam tstop = 40.18u
.include benches/int2_loop.sp
.end
