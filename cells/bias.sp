.subckt bias ibias vbp vrep vren vbd icm1 icm2 vdd vss

* INPUT DIODE, 4 UNITS OF 2.5 UA
xmi1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SINKS, 5 UA EACH
* 8/2 units keep the vbp sinks 0.1 V beyond saturation at slow_cold, where vbp sits near 0.18 V.
xmsb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsr1 vrep ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsr2 vrep ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS DIODE FOR THE TAILS
* Same current density as the 4/2 tail unit at 2 uA
xmdb1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CMFB CURRENTS, 5 UNITS OF 2 UA EACH
xmc11 icm1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc12 icm1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc13 icm1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc14 icm1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc15 icm1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc21 icm2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc22 icm2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc23 icm2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc24 icm2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc25 icm2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STEALER REPLICA AT ITS NOMINAL 2 UA
xmcd vbd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd1 vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, as the cmfb stealer
xmrd2 vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrd3 vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrd4 vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT-STAGE REPLICA, ONE UNIT OF EACH OUTPUT DEVICE AT IQ/3
xmrp vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs1 vren vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrs2 vren vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrn vren vren vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DECOUPLING
* vbp and vrep are held to vdd because their VSG is what the mirrors copy.
xdbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdrp vrep vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdrn vren vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdbd vbd vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* WIRE LOAD
cw_ibias ibias vss 10f
cw_vbp vbp vss 20f
cw_vrep vrep vss 20f
cw_vren vren vss 20f
cw_vbd vbd vss 20f
cw_icm1 icm1 vss 20f
cw_icm2 icm2 vss 20f
.ends bias
