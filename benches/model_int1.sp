First integrator in its integration phase after a short start-up, gain, fu and op-amp noise for the model
.param sampling=0
* Late in p2 of cycle 30. The battery settles within a few cycles once the bias is up, and the
* loop deck's .op checks hold the small-signal analyses to the transient's Iq and common mode.
.csparam tstop = 40.18u
.include benches/int1_loop.sp

.control
noise v(outp,outn) vtp dec 20 10 100meg
setplot previous
set wr_singlescale
wrdata noise1.txt inoise_spectrum
.endc
.end
