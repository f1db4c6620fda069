.subckt bootswitch a b on vdd vss
* The nfets with their body on bottom sit in an isolated p-well (deep n-well at
* vdd), so no oxide or junction sees the boosted gate against vss.

* SWITCH
xmain a gate b bottom sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron well under the 1 kOhm source at slow_cold
xsample a gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the bottom-plate rise

* The bottom plate must rise no faster than b follows a. Otherwise the gate
* overshoots b by VDD plus the step on a large upward step.
xslow bottom vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF

* BOOST CAPACITOR
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF, boosts 84 % against the drawn cell's 55 fF on top and gate
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOTTOM PLATE RESET
xreset bottom onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8x xsample, slow enough for the gate to follow

* GATE DRIVE
* The switch opens by pulling bottom down while xboostp still ties the gate to
* top. control rises only once bottom is low, and xrelease then empties the gate.
* A direct path from the gate to vss would see VDD plus the input.
xboostp gate control top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease gate control bottom bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcontrolup control on upmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats xcontrolhold
xcontrolafter upmid bottom vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcontroldown control on bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcontrolhold control gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps control at bottom above VDD - VT

* ON COMPLEMENT
xinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
