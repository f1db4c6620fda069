First integrator, slew rate of full-scale steps for the model
* Ends after the steps of cycles 24 to 27, without the slew bench's staircase.
.csparam tstop = 38.4u
.include benches/slew_steps.sp
.end
