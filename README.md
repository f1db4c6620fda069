# Class-AB switched-capacitor delta-sigma modulator

This IP is a fully differential, second-order, one-bit switched-capacitor delta-sigma modulator on SKY130 for a heart-and-lung-sound patch powered from a 1.5 V cell. It is aimed at 72 dB SNDR over 20 Hz to 4 kHz at fs = 1.024 MHz (OSR 128), with a sinc3 decimate-by-64 filter to 16 kS/s words. Its op-amps are low-voltage class-AB two-stage cells whose output stage is biased by a switched-capacitor floating battery. The battery switches are plain nfet_01v8 devices with their gates at the phases and no voltage doubler, and they recharge the battery in weak or moderate inversion.

```
 inp,inn --1k--[int1: Cs1 1p, Ci1 2p, amp]--v1--[int2: Cs2 .25p, Ci2 .5p, amp]--v2--[comparator]--bit--> (decimator)
                  ^ p1 p1d p2 d1 d0               ^ p1 p1d p2 d1 d0                  ^ strobe    |
 vrefp,vrefn -----+-------------------------------+                                  |  [dac_driver] <- bit, qb, p2d
 clk --> [phases] -> p1 p1d p2 p2d, complements, strobe -----------------------------+
 ibias --> [bias] -> vbp, vrep (V1), vren (V2), vbd, icm1, icm2 -> both amps
 amp = opamp (PMOS pair, class-AB stages, Cc + Rz, battery Ca/Cb and nfet switches) + cmfb
```

The loop is the Boser-Wooley form with two delaying integrators and all four coefficients at 0.5, so the noise transfer function is (1 - z^-1)^2 and the ones density is (1 + vin/0.5 V)/2. The op-amp input common mode is vss, so every top-plate switch is an nfet with VGS = VDD. Input, vrefp DAC and CMFB output switches are constant-VGS bootstrapped nfets (`bootswitch`), because a transmission gate does not conduct near 0.95 V from 1.4 V at slow_cold.

## Cells

| cell | file | ports |
|---|---|---|
| opamp | cells/opamp.sp | inp inn outp outn cmc vbp vrep vren p1 p2 vddp vddn vdd vss |
| cmfb | cells/cmfb.sp | senp senn cmc vrefp vrefn vbd p1 p1b p2 p2b vdd vss |
| bias | cells/bias.sp | ibias vbp vrep vren vbd icm1 icm2 vdd vss |
| bootswitch (drawn) | cells/bootswitch.sp | a b on vdd vss |
| comparator | cells/comparator.sp | inp inn clk q qb vdd vss |
| phases | cells/phases.sp | clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss |
| dac_driver | cells/dac_driver.sp | q qb p2d d1 d1b d0 d0b vdd vss |
| amp (drawn) | cells/amp.sp | inp inn outp outn senp senn vddp vddn vbp vrep vren vbd icm vrefp vrefn p1 p1b p2 p2b vdd vss |
| int_network, integrator (level) | cells/integrator.sp | integrator: inp inn outp outn vrefp vrefn p1 p1b p1d p2 p2b d1 d0 vbp vrep vren vbd icm vdd vss |
| modulator (level) | cells/modulator.sp | inp inn vrefp vrefn ibias clk bit vdd vss |

The ibias pin takes 10 uA into a diode-connected nfet. The bit is high when the input is positive (inp above inn).

The amp brings out the CMFB's sense inputs (senp, senn) and the sources of the output PMOS of each side (vddp, vddn) as pins of their own. The integrator joins them to the outputs and to vdd. A bench can then break every common-mode loop between the driven outputs and all that they drive, and read each output stage's quiescent current through a 0 V source, on the extracted amp as on its schematic. The cmc node takes the bias cell's CMFB current directly.

The comparator is clocked by strobe, a copy of p1 taken ahead of p1's delay chain and gate, so it rises 2.4 to 4.7 ns before p1. The comparator has then decided before p1 connects the second integrator's CMFB refresh caps to its outputs. Its outputs pass through two long-channel inverters, which keep the bit changing at least 5 ns after clk rises.

## Results

Every figure below is from the schematic, simulated in ngspice by `signoff run signoff/modulator.toml`, the CI run, unless the row says otherwise. The noise figure is an estimate from .noise plus sampled kT/C, as the specification asks.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| op-amp DC gain, loaded by int1 (loop, extracted) | at least 54 dB | 86.4 | 82.3 | 83.4 |
| differential phase margin, int1 in p2 (loop, extracted) | at least 60 deg | 81.2 | 85.6 | 76.4 |
| differential phase margin, int1 in p1 (loop_int1_p1, extracted) | at least 60 deg | 76.8 | 81.3 | 71.0 |
| common-mode phase margin (loop, extracted) | at least 45 deg | 62.8 | 66.1 | 59.0 |
| loop unity-gain frequency (loop, project row, extracted) | at least 5 MHz | 8.87 | 8.51 | 8.97 |
| settling error of a 0.4 V step at 440 ns (settling) | at most 0.5 mV | 0.049 | 0.060 | 0.054 |
| input-referred noise at 70 C, estimate (noise, extracted) | at most 30 uVrms | 17.3 | 16.7 | 20.1 |
| output-stage Iq over 15 uA, positive side (startup) | 0.75 to 1.25 | 0.965 | 0.927 | 1.003 |
| output-stage Iq over 15 uA, negative side (startup) | 0.75 to 1.25 | 0.968 | 0.929 | 1.005 |
| Iq ratio under mismatch, 10 seeds a corner, both sides (startup) | 0.75 to 1.25 | 0.825 to 1.073 over all 30 runs | | |
| output common-mode error at 150 us (startup) | at most 25 mV | 1.8 | 2.2 | 0.7 |
| CM error, outputs held 0.42 to 0.50 V apart, positive / negative (cm_held, project rows) | at most 25 mV | 1.8 / 1.8 | 3.5 / 1.3 | 0.66 / 0.62 |
| ones density, 0.2 V DC, 256 cycles (modulator) | 0.685 to 0.715 | 0.6992 | 0.6992 | 0.6992 |
| total power at 1.5 V (modulator; 189.6 and 233.0 uW at the other corners' supplies) | at most 600 uW (stretch 300) | 210.8 | | |
| 4 kHz amplitude ratio at -6 dBFS, 256 cycles (tone) | 0.98 to 1.02 | 1.0000 | | |
| ones density at zero input after a symmetric power-up (zero_input, project row) | 0.485 to 0.515 | 0.500 | | |
| lower of d1 and d0 at any instant (zero_input, project row) | at most 0.3 V | 0.003 | | |
| bootswitch and vrefn switch settling to 0.5 mV (switch, project row) | at most 20 ns | 13.5 | 16.8 | 11.3 |
| worst voltage across two terminals of a bootswitch device (switch, project row) | at most 1.8 V | 1.53 | 1.44 | 1.61 |
| comparator offset, mean of the flip points of a slow ramp up and down (comparator, recorded) | none | 0.000 | 0.000 | 0.000 |
| comparator hysteresis, resolution 0.047 mV (comparator, project row) | -1 to 1 mV | -0.047 | -0.047 | -0.047 |
| non-overlap of p1 and p2, 10 % to 10 % of VDD (phases, project row) | at least 3 ns | 7.31 | 10.98 | 5.46 |
| p1d after p1 falls (phases, project row) | 2 to 5 ns | 3.06 | 4.55 | 2.31 |
| p2d after p2 falls (phases, project row) | 2 to 5 ns | 2.97 | 4.44 | 2.24 |
| integration window, p2d rising to p2 falling (phases, project row) | at least 440 ns | 480.7 | 476.9 | 482.7 |
| bit change after clk rises, 100 mV decisions (phases, project row) | 5 to 40 ns | 8.99 to 10.30 | 13.48 to 15.74 | 6.73 to 7.57 |
| lower of d1 and d0, with q = qb and slow resolutions (dac_driver, project row) | at most 0.3 V | 0.000004 | 0.000015 | 0.000048 |
| selected DAC line in the middle of p2d (dac_driver, project row) | at least 1.3 V | 1.50 | 1.40 | 1.60 |
| slew rate of int1's outputs, steepest 5 ns chord of a 0.25 V step, positive / negative (slew, project rows, extracted) | at least 4 V/us | 3.97 / 3.97 | 3.61 / 3.64 | 4.07 / 4.47 |
| 20 % to 80 % of the same step, positive / negative (slew, recorded, extracted) | none | 4.01 / 3.88 | 3.80 / 3.78 | 4.52 / 4.38 |
| steepest 5 ns chord from the output's return, with the unwinding jump, positive / negative (slew, recorded, extracted) | none | 10.46 / 9.51 | 9.27 / 9.34 | 10.49 / 10.55 |
| lowest output with the step within 0.35 % of mid-scale, positive / negative (slew, project rows, extracted) | at most 0.35 V | 0.078 / 0.097 | 0.210 / 0.180 | 0.079 / 0.086 |
| highest output with the step within 0.35 % of mid-scale, positive / negative (slew, project rows, extracted) | at least 1.15 V | 1.406 / 1.382 | 1.253 / 1.180 | 1.457 / 1.386 |

The rows marked extracted were rerun on the extracted amp with `signoff sim signoff/modulator.toml BENCH --corner C` after the tail grew from 8 to 12 units and the loads from two to three units a side. On the same amp at slow_cold the settling error is 0.07 mV, and the start-up bench (`--samples 0`) gives Iq ratios of 0.929 and 0.933 and a common-mode error of 6.1 mV. The second integrator's loops keep at least 82 degrees of differential and 59 degrees of common-mode margin at every corner in both phases. One whole-modulator run (`signoff sim signoff/modulator.toml modulator --corner tt`, extracted amp) gives a density of 0.6992 and 237.4 uW, 26.6 uW more than with the 8-unit tail.

The noise estimate at 70 C splits as follows, in uVrms (`signoff sim signoff/modulator.toml noise --corner C`, schematic, after the noise sizing and before the tail change). The error budget's figure (`make budget`) stands in brackets.

| term | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of int1 | 12.2 (12.2) | 12.2 (12.2) | 12.2 (12.2) |
| op-amp flicker, with the off top-plate switch | 10.2 (9.9) | 9.5 (9.4) | 14.3 (14.2) |
| op-amp white, folded over fu | 8.0 (7.8) | 7.5 (7.4) | 8.5 (8.4) |
| int2 | 1.3 (1.3) | 1.3 (1.3) | 1.4 (1.4) |
| total | 17.8 (17.6) | 17.2 (17.1) | 20.6 (20.6) |

Within the flicker term the 6/6 um NMOS loads give about 8 uV and the input pair about 5 uV at every corner. The rest is the p1 top-plate switch, which is off in p2 between the virtual ground and vss. .noise integrates its channel noise current on Ci with no reset, so it reads as a 1/f^2 density at the input: about 10 uV at fast_hot, where it leaks most, 2.7 uV at tt and 0.7 uV at slow_cold. In the circuit each p1 clears that charge, and without it fast_hot would read about 18 uV. The .noise density already contains the 100 Ohm reference resistors and the bias cell, because they are in the analysed circuit. The second integrator's density is taken as the first's, since it is the same op-amp cell, and its fu is scaled by its feedback factor.

The budget reads the kit's BSIM4 noise parameters (NOIA to NOIC, EF, LINTNOI, RNOIA, RNOIB and the oxide and doping they need) from the tt, ss and ff sections of the combined models, together with each corner's length and MIM terms. The process corners change none of the noise parameters, so the corners differ mainly through fu, the MIM corner and the off switch. The loop probe sits on the network side of the pair's gate capacitance, so the deck refers op-amp noise through (Ci + Cs + Cgate)/(Ci + Cs), about 1.15 in amplitude. A wider pair would add gate capacitance for little more gm in weak inversion, so it stays at 4 x 25/1 um.

In the loop bench the .op after the start-up transient agrees with the transient within 1.5 % on Iq and 3 mV on the output common mode at every corner. Broken at cmc, the common-mode loop still contains a weak positive path through Ci, the virtual grounds and the pair's tail, so its loop gain starts at 180 degrees. The margin is read at the crossover, where the CMFB path dominates.

The settling figure moved from 0.0539 to 0.0540 mV when reltol was halved from 1e-4 to 5e-5 (`signoff sim` at tt, schematic). The whole-modulator decks run at reltol 1e-4, because at the default reltol the comparator's latch flipped within one time step in one cycle at fast_hot. At tt the default reltol gave the same density, 0.69922, and power (`signoff sim` at tt, schematic).

The model rows (model SNDR, its stretch, the agreement with the transistors), the decimator rows and the flow rows are not built yet and stand in `signoff/pending`.

The comparator, phases, dac_driver and slew rows above and the block mismatch table below come from `signoff sim signoff/modulator.toml BENCH --corner C` runs, not from the CI run. The comparator, phases and dac_driver cells are simulated from their schematics. After the comparator was moved to the strobe, one run of the whole modulator (`signoff sim signoff/modulator.toml modulator --corner tt`, schematic, before the noise sizing and counting from cycle 160) gave a density of 0.6992 and 210.9 uW, as before.

The slew bench steps each side of int1 by 0.25 V and back twice, full scale against the opposite DAC level. When p2 closes, the bottom-plate step pulls the virtual grounds' common mode down by about 0.15 V, so each output first jumps 0.06 to 0.2 V the wrong way through Ci and then springs back at 9 to 11 V/us while the virtual grounds and the pair's tail recover. The slew rate is the steepest 5 ns chord of the output in the direction of its step, taken only once the output is back at its level from before the edge and the virtual grounds' common mode is back within 10 mV of its p1 level. The 20 % to 80 % figure and the steepest chord from the output's return alone (the rebound, which still holds the unwinding jump) are kept for information. With the 12-unit tail I/Cc is 6.4 V/us, and the rising side comes close to it. The falling side reads about 4 V/us at tt, because the tail node, which carries the pair's n-well, is still rising and takes part of the tail current.

The output range is read from staircases of 50 mV steps a side that cross the whole range from one rail to the other, in both directions. Each edge is where a step differs by 0.35 % from the step at the common mode, which is 1/(A beta) for the 54 dB of the gain row at beta = 0.57. It is walked outward from the common mode on the staircase that started at the other rail, so the recovery from the rail and the CMFB's settling after it stay behind. In every run each edge was found between two steps of its staircase, so the staircase passed it on both outputs.

The comparator's offset and hysteresis come from a ramp at 0.75 V, first at 1 mV a cycle and then at about 0.047 mV a cycle over a few mV around both flips. The hysteresis of the nominal comparator is below that resolution. The phases bench loads every phase with the modulator's wire loads and the gates of both integrators' switches.

### Block mismatch

Each row below holds over 10 fixed seeds at every corner (`signoff sim signoff/modulator.toml BENCH --samples 10`, schematic). The figures are mean / sigma over the 10 seeds. The kit's MIM has no local mismatch (its mim parameter is a global process one), so these runs move every capacitor together, and capacitor mismatch cannot come from them.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator offset, mV (comparator) | none | -2.04 / 7.33 | -1.83 / 7.05 | -2.09 / 8.02 |
| comparator hysteresis, mV (comparator) | -1 to 1 | -0.003 / 0.018 | -0.003 / 0.010 | 0.0001 / 0.00001 |
| non-overlap, ns (phases) | at least 3 | 7.31 / 0.05 | 10.99 / 0.10 | 5.47 / 0.03 |
| p1d after p1, longest, ns (phases) | 2 to 5 | 3.05 / 0.04 | 4.52 / 0.07 | 2.32 / 0.03 |
| p2d after p2, longest, ns (phases) | 2 to 5 | 2.98 / 0.03 | 4.42 / 0.05 | 2.24 / 0.02 |
| integration window, ns (phases) | at least 440 | 480.6 / 0.14 | 476.8 / 0.22 | 482.6 / 0.11 |
| earliest bit change, ns (phases) | at least 5 | 8.92 / 0.07 | 13.39 / 0.12 | 6.68 / 0.05 |
| latest bit change, ns (phases) | at most 40 | 10.23 / 0.10 | 15.63 / 0.15 | 7.52 / 0.07 |
| switch settling, ns (switch, schematic bootswitch) | at most 20 | 13.39 / 0.14 | 16.74 / 0.20 | 11.16 / 0.07 |
| switch settling, ns (switch, extracted bootswitch) | at most 20 | 283.4 / 0.0 | 284.0 / 0.07 | 14.03 / 0.11 |
| worst bootswitch device voltage, V (switch, schematic bootswitch) | at most 1.8 | 1.531 / 0.007 | 1.437 / 0.007 | 1.607 / 0.001 |
| worst bootswitch device voltage, V (switch, extracted bootswitch) | at most 1.8 | 1.548 / 0.011 | 1.519 / 0.018 | 1.614 / 0.006 |
| lower of d1 and d0, mV (dac_driver) | at most 300 | 0.012 / 0.014 | 0.014 / 0.004 | 0.14 / 0.28 |

On the extracted bootswitch the switch bench settles in 283 to 284 ns at tt and slow_cold, nominal and under every seed, against 20 ns, and its worst device voltage is 1.624 V. The cause is not found yet. The worst cases over all 30 runs on the schematic bootswitch: offset -18.2 to 8.2 mV, hysteresis -0.031 to 0.031 mV, non-overlap 5.42 ns, p1d and p2d delays 2.21 to 4.62 ns, window 476.4 ns, bit change 6.58 to 15.83 ns, switch settling 17.03 ns, device voltage 1.608 V, DAC overlap 0.92 mV.

### CPU time

Wall seconds of each bench in the CI run on a clean clone, with up to eight runs sharing eight cores, one ngspice thread each. The whole of `.ci/run` took about 27 minutes.

| bench | runs | longest run, s | all runs, s |
|---|---|---|---|
| loop | 3 | 62 | 157 |
| noise | 3 | 57 | 156 |
| settling | 3 | 264 | 760 |
| startup (with 30 mismatch runs) | 33 | 91 | 2456 |
| switch | 3 | 12 | 34 |
| cm_held | 3 | 183 | 512 |
| modulator | 3 | 1122 | 3157 |
| tone | 1 | 1044 | 1044 |
| zero_input | 1 | 1045 | 1045 |
| planted fault (loop at three corners) | 3 | | 56 |

The benches added since were timed alone with `signoff sim`, one thread, on the shared machine: comparator 22 s a run, phases 11 s, switch 12 s, dac_driver 3 s and slew 130 s. The slew bench now simulates 127 us instead of 92 us and took about 210 s a run with two runs sharing the machine. With 33 runs each for the first four (30 of them under mismatch) and three for slew, they add about 36 CPU minutes to CI. The kick bench (90 s a run) has no rows and is run by hand.

## Crossings

The corners of the specification pair slow with cold and fast with hot. `make crossings` runs each block's shortest bench and one whole-modulator density run, outside CI, at the corners where the ranges cross: fast and hot at the low supply (ff, 70 C, 1.4 V), and the passives against the transistors both ways (ss, 0 C, 1.4 V with res and cap low; ff, 70 C, 1.6 V with res and cap high). Its configuration, crossings/modulator.toml, adds these three corners to signoff/modulator.toml. Every row that the benches print held at all three, so nothing had to be mended or listed. The figures below are from `make crossings` on commit 2d52d31 (extracted amp and bootswitch, the other cells from their schematics, no mismatch).

| row | limit | ff, 70 C, 1.4 V | ss, 0 C, 1.4 V, rc low | ff, 70 C, 1.6 V, rc high |
|---|---|---|---|---|
| op-amp DC gain (loop) | at least 54 dB | 83.9 | 82.3 | 83.5 |
| differential phase margin, int1 in p2 (loop) | at least 60 deg | 80.2 | 76.0 | 85.0 |
| common-mode phase margin (loop) | at least 45 deg | 64.0 | 60.4 | 66.8 |
| loop unity-gain frequency (loop) | at least 5 MHz | 8.08 | 10.05 | 7.63 |
| Iq over 15 uA, positive / negative side (startup) | 0.75 to 1.25 | 0.972 / 0.976 | 0.930 / 0.933 | 1.005 / 1.010 |
| output common-mode error at 150 us (startup) | at most 25 mV | 7.9 | 9.1 | 5.1 |
| ones density, 0.2 V DC, 256 cycles (modulator) | 0.685 to 0.715 | 0.7031 | 0.6992 | 0.7031 |
| total power at the corner's supply (modulator) | none at these corners | 222.8 uW | 213.5 uW | 262.9 uW |
| bootswitch and vrefn switch settling (switch) | at most 20 ns | 15.2 | 17.5 | 13.9 |
| worst bootswitch device voltage (switch) | at most 1.8 V | 1.44 | 1.52 | 1.64 |
| comparator hysteresis (comparator) | -1 to 1 mV | -0.047 | -0.047 | 0.000 |
| non-overlap of p1 and p2 (phases) | at least 3 ns | 7.77 | 10.98 | 5.46 |
| p1d and p2d after p1 and p2 (phases) | 2 to 5 ns | 3.18 to 3.28 | 4.43 to 4.55 | 2.24 to 2.32 |
| integration window (phases) | at least 440 ns | 480.3 | 476.9 | 482.7 |
| bit change after clk (phases) | 5 to 40 ns | 9.2 to 10.7 | 13.3 to 15.5 | 6.8 to 7.7 |
| lower of d1 and d0 (dac_driver) | at most 0.3 V | 0.0001 | 0.0000 | 0.0000 |

## Layout

The amp (one op-amp with its battery and its CMFB) is drawn by layout/amp.py, a klayout.db script, and `make layout` writes build/layout/amp.gds and build/layout/bootswitch.gds. The script draws every device itself from the kit's layers and rules. Devices sit in rows inside their guard rings, and every net runs as a horizontal met2 trunk in the channel between two rows. Source and drain stripes rise to the channel above on met1, gates and capacitor plates drop to the channel below on met3 or met4, and a met1 riser at the left joins the trunks of a net that reaches several channels.

- The input pair sits in its own n-well tied to tail, in two rows of ABBA and BAAB with a shorted dummy at each end.
- The three NMOS load units of both sides share their sources in one diffusion in the order A B B A A B, and so do the three output NMOS units. The PMOS units alternate between the sides.
- The Miller units are placed in the order A B B A A B, the battery caps mirrored about the centre, and the sense caps in A B B A between the two refresh caps.
- The bootswitch's nfets with their body on bottom sit in a p-well isolated by deep n-well, whose n-well ring is tied to vdd. Its two pfets with their body on top have their own n-well. The amp places the bootswitch cell three times.

`signoff run signoff/amp.toml --only drc,lvs` finds no DRC error in KLayout's kit deck or in Magic's full rules, and netgen matches both cells. It gives an area of 31130 um2 for the amp (30126 um2 with the 8-unit tail) and 1708.4 um2 for the bootswitch. The planted fault tests/faults/pair_finger.patch wires one pair finger to the other input, and LVS catches it. Magic extracts the nulling resistors as sky130_fd_pr__res_high_po_1p41, the kit's wrapper of res_high_po at w = 1.41 um.

The loop bench (benches/int1_p2.sp) runs on the extracted amp in `signoff sim signoff/amp.toml loop --corner CORNER`, and the last column below adds `--schematic`. The figures are for the 12-unit tail. The bias cell and the integrator's network are still simulated from their schematics.

| figure (loop bench) | tt | slow_cold | fast_hot | tt, schematic |
|---|---|---|---|---|
| DC gain, dB | 86.36 | 82.33 | 83.42 | 86.35 |
| loop unity-gain frequency, MHz | 8.87 | 8.51 | 8.97 | 9.66 |
| differential phase margin, deg | 81.2 | 85.6 | 76.4 | 86.3 |
| common-mode phase margin, deg | 62.8 | 66.1 | 59.0 | 62.0 |
| output-stage Iq, positive side, uA (.op) | 14.20 | 13.57 | 14.79 | 14.21 |

Benches probe the amp's inner nets by their schematic names, and the top cell carries a label on each of them. The extracted netlist names them with underscores.

| label in the top cell | net in build/extracted/amp.spice |
|---|---|
| xop/xp, xop/xn | xop_xp, xop_xn |
| xop/yp, xop/yn | xop_yp, xop_yn |
| xcm/sense | xcm_sense |
| xcm/xbrp/top, xcm/xbrp/bottom | xcm_xbrp_top, xcm_xbrp_bottom |

The port p2b reaches no device of the cmfb, so it is labelled on a met2 pad of its own. `klayout -zz -r layout/plot.py` draws doc/amp_layout.png from the GDS.

![amp layout](doc/amp_layout.png)

## Set-up

The project needs ngspice, Magic, netgen, KLayout with its Python module (klayout from PyPI), Python 3 with numpy and pytest, and the sign-off command `signoff`, which is installed on this machine. `signoff` runs the benches at the corners of the specification and judges every figure. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do the set-up work:

```
make modulator      # the whole modulator at the typical corner: density and power at 0.2 V DC
make test           # the measurement and budget tests (pytest)
```

`make modulator` draws the amp and bootswitch first (`make layout`), because every bench simulates their extracted netlists. `make signoff` runs `signoff run signoff/amp.toml` (DRC, LVS and the amp's row on its extracted netlist) and then `signoff run signoff/modulator.toml` over every corner, and prints `signoff/pending`. `.ci/run` installs what it uses, runs the tests and then the whole sign-off. `make budget` prints the error budget, `make plot` redraws the layout picture and `make crossings` runs the crossing corners below, outside CI.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | the transistor-level cells and the levels above them |
| layout/ | the klayout.db script of the amp and bootswitch, and the layout plot |
| benches/ | ngspice decks and their post scripts |
| measure/ | density, tone and noise measurements used by the benches |
| model/ | the error budget |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, failure log |
