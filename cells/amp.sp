.subckt amp inp inn outp outn senp senn vddp vddn vbp vrep vren vbd icm vrefp vrefn p1 p1b p2 p2b vdd vss
xop inp inn outp outn icm vbp vrep vren p1 p2 vddp vddn vdd vss opamp
xcm senp senn icm vrefp vrefn vbd p1 p1b p2 p2b vdd vss cmfb
.ends amp
