Second integrator in its integration phase after a short start-up, gain and fu for the model
.param sampling=0
.csparam tstop = 40.18u
.include benches/int2_loop.sp
.end
