* Second-order one-bit modulator, two delaying integrators
.subckt modulator inp inn vrefp vrefn ibias clk bit vdd vss

* CLOCKING
xphases clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss phases

* BIAS
xbias ibias vbp vrep vren vbd icm1 icm2 vdd vss bias

* LOOP FILTER
xint1 inp inn v1p v1n vrefp vrefn p1 p1b p1d p2 p2b d1 d0 vbp vrep vren vbd icm1 vdd vss integrator unit=11.03
xint2 v1p v1n v2p v2n vrefp vrefn p1 p1b p1d p2 p2b d1 d0 vbp vrep vren vbd icm2 vdd vss integrator unit=5.44

* QUANTIZER AND DAC
* The comparator is clocked by strobe, a copy of p1 that rises 2 to 5 ns earlier, because the
* second integrator's CMFB refresh caps land on v2p and v2n when p1 rises.
xcomp v2p v2n strobe bit qb vdd vss comparator
xdac bit qb p2d d1 d1b d0 d0b vdd vss dac_driver

* WIRE LOAD
* Phase lines run the length of both integrators.
cw_p1 p1 vss 80f
cw_p1b p1b vss 60f
cw_p1d p1d vss 60f
cw_p1db p1db vss 5f
cw_p2 p2 vss 80f
cw_p2b p2b vss 60f
cw_p2d p2d vss 20f
cw_p2db p2db vss 5f
cw_strobe strobe vss 20f
cw_d1 d1 vss 50f
cw_d1b d1b vss 5f
cw_d0 d0 vss 50f
cw_d0b d0b vss 5f
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f
cw_v2p v2p vss 20f
cw_v2n v2n vss 20f
cw_bit bit vss 20f
cw_qb qb vss 10f
cw_vbp vbp vss 40f
cw_vrep vrep vss 40f
cw_vren vren vss 40f
cw_vbd vbd vss 40f
cw_icm1 icm1 vss 20f
cw_icm2 icm2 vss 20f
.ends modulator
