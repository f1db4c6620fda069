modulator, 0.2 V differential DC input, 32 start-up and 256 counted cycles
.include benches/modulator_dc.sp
.end
