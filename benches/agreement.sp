modulator, 0.2 V differential DC input, bitstream and integrator outputs for the model's agreement
.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.include benches/modulator_dc.sp

.control
wrdata states.txt v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
