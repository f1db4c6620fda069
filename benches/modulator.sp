modulator, 0.2 V differential DC input, 32 start-up and 256 counted cycles, bit and integrator outputs
.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.include benches/modulator_dc.sp

.control
wrdata states.txt v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
