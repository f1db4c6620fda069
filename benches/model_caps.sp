MIM capacitors of both integrators at the corner, for the model
* One unit of each integrator under a 1 V/us ramp. Cs is four units and Ci eight, so the model
* scales the unit's charge current by the count.
xunit1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xunit2 ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
vramp1 ramp1 0 pwl(0 0 1u 1)
vramp2 ramp2 0 pwl(0 0 1u 1)

.control
set num_threads=1
tran 1n 1u
meas tran i_unit1 avg i(vramp1) from=0.2u to=0.8u
meas tran i_unit2 avg i(vramp2) from=0.2u to=0.8u
let cs1_ff = -4*i_unit1*1e-6*1e15
let ci1_ff = -8*i_unit1*1e-6*1e15
let cs2_ff = -4*i_unit2*1e-6*1e15
let ci2_ff = -8*i_unit2*1e-6*1e15
echo "cs1_ff = $&cs1_ff"
echo "ci1_ff = $&ci1_ff"
echo "cs2_ff = $&cs2_ff"
echo "ci2_ff = $&ci2_ff"
.endc
.end
