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

The comparator is clocked by strobe, a copy of p1 taken ahead of p1's delay chain and gate, so it rises 2.4 to 4.7 ns before p1 (phases bench at the three corners, schematic, CI run of commit f09e091). The comparator has then decided before p1 connects the second integrator's CMFB refresh caps to its outputs. Its outputs pass through two long-channel inverters, which keep the bit changing 6.7 to 15.7 ns after clk rises (same run), against at least 5 ns.

## Results

The CI run of this tree (commit 8780fb5, `.ci/run` on a clean clone with an empty HOME) had passed its 258 tests with 6 listed expected failures, given SIGNOFF PASS on signoff/amp.toml, and was still running the modulator's benches when these notes were last written, so its verdict is not recorded here. The figures it had printed by then, read from each bench's log (extracted amp and bootswitch, other cells from their schematics), are these:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| op-amp DC gain, loaded by int1 (loop; also signoff/amp.toml) | at least 54 dB | 86.4 | 82.3 | 83.4 |
| differential / CM phase margin, int1 in p2 (loop) | 60 / 45 deg | 83.3 / 63.2 | 87.8 / 65.8 | 78.5 / 60.2 |
| loop unity-gain frequency, int1 in p2 (loop) | at least 5 MHz | 9.03 | 8.65 | 9.18 |
| settling error of a 0.4 V step at 440 ns (settling) | at most 0.5 mV | 0.074 | 0.074 | 0.069 |
| input-referred noise at 70 C, estimate by generator (noise) | at most 30 uVrms | 17.2 | 16.9 | 17.5 |
| output-stage Iq over 15 uA, positive / negative (startup) | 0.75 to 1.25 | 0.968 / 0.972 | 0.927 / 0.930 | 1.010 / 1.012 |
| output CM error at 150 us (startup) | at most 25 mV | 2.8 | 4.3 | 1.8 |
| op-amp slew, steepest 5 ns chord, positive / negative (slew, project rows) | at least 4 V/us | 3.60 / 3.52 | 3.24 / 3.21 | 3.99 / 3.93 |
| SNDR, 1 kHz at -6 dBFS, four seeds (model) | at least 72 dB (stretch 78) | 79.10 to 80.07 | 79.16 to 80.46 | 78.21 to 78.54 |
| model settling error at 440 ns, against the settling row (model, no row) | within 2 times of the settling row | 0.075 | 0.076 | 0.070 |

The held-output rows on the mirrored drawing read 2.54 / 2.85, 4.29 / 4.49 and 1.49 / 1.87 mV (positive / negative) at tt, slow_cold and fast_hot, against the schematic's 2.27 / 2.27, 3.66 / 3.42 and 1.51 / 1.49 mV, a difference of 0.27 / 0.58, 0.63 / 1.07 and 0.02 / 0.38 mV (`signoff sim signoff/modulator.toml cm_held --corner tt,slow_cold,fast_hot` on commit 148085e, whose amp and bench are those of 8780fb5). The whole-modulator figures at the three corners, on the earlier drawing, are under Agreement.

The table below is the full set of rows from the CI run on a clean clone of commit 5d6e70e, before the mirrored drawing and the noise split by generator. It exited 0 after 44.5 minutes with SIGNOFF PASS on signoff/amp.toml and SIGNOFF OPEN on signoff/modulator.toml, the two slew rows short and listed.

| row | limit | source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| op-amp DC gain, loaded by int1 (loop) | at least 54 dB | extracted amp | 86.4 | 82.4 | 83.4 |
| op-amp DC gain on the amp's own configuration (signoff/amp.toml, loop) | at least 54 dB | extracted amp | 86.4 | 82.4 | 83.4 |
| differential phase margin, int1 in p2 (loop) | at least 60 deg | extracted amp | 81.1 | 85.5 | 76.3 |
| common-mode phase margin at the outputs, int1 in p2 (loop) | at least 45 deg | extracted amp | 63.8 | 66.4 | 60.8 |
| loop unity-gain frequency, int1 in p2 (loop, project row) | at least 5 MHz | extracted amp | 8.90 | 8.54 | 9.04 |
| differential / CM phase margin, int1 in p1 (loop_int1_p1, project rows) | 60 / 45 deg | extracted amp | 76.2 / 61.6 | 79.8 / 64.1 | 70.5 / 58.0 |
| differential / CM phase margin, int2 in p2 (loop_int2_p2, project rows) | 60 / 45 deg | extracted amp | 87.0 / 65.7 | 90.0 / 68.5 | 83.9 / 62.7 |
| differential / CM phase margin, int2 in p1 (loop_int2_p1, project rows) | 60 / 45 deg | extracted amp | 85.6 / 63.2 | 87.4 / 65.7 | 81.9 / 59.6 |
| CM kick of 20 mV at the start of p2: swing back, % of the kick (cm_kick, project row) | at most 25 % | extracted amp | 3.1 | 3.3 | 3.4 |
| CM error 440 ns after the kick (cm_kick, project row) | at most 0.5 mV | extracted amp | 0.0002 | 0.0006 | 0.000005 |
| settling error of a 0.4 V step at 440 ns (settling) | at most 0.5 mV | extracted amp | 0.075 | 0.075 | 0.070 |
| input-referred noise at 70 C, estimate (noise) | at most 30 uVrms | extracted amp | 17.3 | 16.7 | 20.1 |
| output-stage Iq over 15 uA, positive / negative side (startup) | 0.75 to 1.25 | extracted amp | 0.968 / 0.973 | 0.927 / 0.931 | 1.009 / 1.013 |
| Iq ratio under mismatch, 10 seeds a corner, both sides (startup) | 0.75 to 1.25 | extracted amp | 0.848 to 1.053 over all 60 values | | |
| output common-mode error at 150 us (startup) | at most 25 mV | extracted amp | 6.6 | 8.0 | 6.0 |
| CM error at 150 us under mismatch, 10 seeds a corner (startup, project row) | at most 25 mV | extracted amp | 3.0 to 12.1 | 3.8 to 12.8 | 1.6 to 10.9 |
| CM error, outputs held 0.42 to 0.50 V apart, positive / negative (cm_held, project rows) | at most 25 mV | extracted amp | 1.3 / 14.5 | 0.5 / 15.6 | 3.1 / 15.0 |
| ones density, 0.2 V DC, 256 cycles from cycle 32 (modulator) | 0.685 to 0.715 | extracted amp and bootswitch | 0.6992 | 0.6992 | 0.6992 |
| total power at 1.5 V (modulator) | at most 600 uW (stretch 300) | extracted amp and bootswitch | 237.6 | | |
| 4 kHz amplitude ratio at -6 dBFS, 256 cycles (tone) | 0.98 to 1.02 | extracted amp and bootswitch | 1.000 | | |
| SNDR, 1 kHz at -6 dBFS, 65536 points, four noise seeds (model) | at least 72 dB (stretch 78) | model, block runs on the extracted amp | 79.2 to 79.6 | 79.5 to 80.9 | 78.2 to 78.6 |
| ones density of model and transistors at 0.2 V over the same 256 cycles, difference (agreement) | at most 0.01 | model against extracted amp and bootswitch | 0 | 0.0039 | 0.0039 |
| decimator words that differ from the model / words compared (decimator) | 0 / at least 256 | RTL in Icarus | 0 / 480 | | |
| decimator output bits unknown after reset (decimator) | 0 | RTL in Icarus | 0 | | |
| decimator route and DRC violations after the stock flow (flow) | 0 | sky130hd flow | 0 | | |
| decimator setup / hold slack at ss 1.40 V and at ff 1.65 V, 5 % derate (flow) | at least 0 ns | sky130hd flow | 12.79 / 1.571 (ss), 18.60 / 0.369 (ff) | | |
| ones density at zero input after a symmetric power-up (zero_input, project row) | 0.485 to 0.515 | extracted amp and bootswitch | 0.500 | | |
| lower of d1 and d0 at any instant (zero_input, project row) | at most 0.3 V | extracted amp and bootswitch | 0.006 | | |
| bootswitch and vrefn switch settling to 0.5 mV (switch, project row) | at most 20 ns | extracted bootswitch | 14.6 | 18.7 | 12.1 |
| worst voltage across two terminals of a bootswitch device (switch, project row) | at most 1.8 V | extracted bootswitch | 1.55 | 1.53 | 1.62 |
| op-amp slew, steepest 5 ns chord, positive / negative (slew, project rows) | at least 4 V/us | extracted amp | 3.92 / 4.12 | 3.53 / 3.62 | 4.24 / 4.21 |
| output range, positive side (slew, project rows) | 0.35 to 1.15 V | extracted amp | 0.080 to 1.405 | 0.137 to 1.280 | 0.083 to 1.461 |
| output range, negative side (slew, project rows) | 0.35 to 1.15 V | extracted amp | 0.094 to 1.384 | 0.177 to 1.279 | 0.090 to 1.385 |
| comparator hysteresis, resolution 0.047 mV (comparator, project row) | -1 to 1 mV | schematic | -0.047 | -0.047 | -0.047 |
| non-overlap of p1 and p2, 10 % to 10 % of VDD (phases, project row) | at least 3 ns | schematic | 7.31 | 10.98 | 5.46 |
| p1d and p2d after p1 and p2 fall (phases, project rows) | 2 to 5 ns | schematic | 2.97 to 3.06 | 4.43 to 4.55 | 2.24 to 2.32 |
| integration window, p2d rising to p2 falling (phases, project row) | at least 440 ns | schematic | 480.7 | 476.9 | 482.7 |
| bit change after clk rises (phases, project rows) | 5 to 40 ns | schematic | 9.0 to 10.3 | 13.5 to 15.7 | 6.7 to 7.6 |
| lower of d1 and d0, with q = qb and slow resolutions (dac_driver, project row) | at most 0.3 V | schematic | 0.000004 | 0.000015 | 0.000048 |
| selected DAC line in the middle of p2d (dac_driver, project row) | at least 1.3 V | schematic | 1.50 | 1.40 | 1.60 |

The amp's own configuration (signoff/amp.toml) runs the same loop deck on the same extracted amp, and in the CI run of commit 8780fb5 its gain row read 86.4, 82.3 and 83.4 dB at tt, slow_cold and fast_hot.

The slew rows are missed at every corner on the mirrored drawing and stand in `signoff/pending` with their recorded attempts. The redraw added about 51 fF of wiring to the tail, mostly to vss, and the slew fell by 6 to 15 % (Design failures, layout). The integrator's own settling, the figure that the slew budget serves, is met with a margin of six. The bootswitch's worst device voltage meets its 1.8 V row but not the plan's bound of VDD at any corner, and is listed too (Design failures, switches, comparator and phases).

The held-output bench runs its deck twice a corner, on the drawn amp and on the amp's schematic with the same extracted bootswitch, and its project rows bound the difference of the two common-mode errors to 2 mV. Before the mirrored drawing that difference was 3.6 and 12.2 mV at tt (`signoff sim signoff/modulator.toml cm_held --corner tt` on commit 6907f67, extracted amp).

The untrimmed input-referred offset comes from the start-up bench's mismatch runs: after 150 us the DAC alternates for 32 cycles, and the first integrator's drift is divided by 32 times Cs1/Ci1. The offset of the comparator is recorded for the model. The battery refresh is the share of the difference between Cb and Ca that the p1 of cycle 2 removes.

| figure over 10 seeds | tt | slow_cold | fast_hot |
|---|---|---|---|
| untrimmed offset, mean / sigma, mV (startup, extracted amp, CI run of 8780fb5) | -0.04 / 0.97 | -0.04 / 0.97 | -0.04 / 0.97 |
| comparator offset, mean / sigma, mV (comparator, schematic, CI run of 5d6e70e) | -2.04 / 7.33 | -1.83 / 7.05 | -2.09 / 8.02 |
| lowest battery refresh share, both sides (startup, extracted amp, CI run of 8780fb5) | 0.9999 | 0.9545 | 0.9997 |

The kit's MIM has no local mismatch (its mim parameter is a global process one), so the mismatch runs move every capacitor together, and capacitor mismatch cannot come from them. The model draws it from a cited figure instead (see Model).

Every mismatch row of the switch and logic cells holds over its 30 runs (10 fixed seeds at each corner, CI run, schematic except the bootswitch). The worst figures are a comparator hysteresis of -0.031 to 0.031 mV, a non-overlap of 5.42 ns, p1d and p2d delays of 2.21 to 4.62 ns, an integration window of 476.4 ns, a bit change 6.58 to 15.83 ns after clk, a switch settling of 19.05 ns with a worst device voltage of 1.624 V on the extracted bootswitch, and 0.92 mV where d1 and d0 could overlap.

The noise estimate at 70 C splits as follows, in uVrms (noise bench of the CI run of commit 8780fb5, extracted amp). The error budget's figure for the drawn op-amp (`make budget`) stands in brackets. Each term's method is given under Noise estimate below.

| term | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of int1 | 12.2 (12.2) | 12.2 (12.2) | 12.2 (12.2) |
| op-amp flicker | 7.6 (7.3) | 7.5 (7.3) | 7.6 (7.3) |
| op-amp white, sampled across Cs1 | 9.4 (9.4) | 8.9 (8.9) | 9.9 (9.9) |
| off top-plate switches, charge per cycle | 0.014 (0.014) | 0.004 (0.004) | 0.055 (0.055) |
| reference | 0.13 | 0.13 | 0.13 |
| int2 | 1.3 (1.3) | 1.3 (1.3) | 1.3 (1.3) |
| total | 17.2 (17.1) | 16.9 (16.8) | 17.5 (17.4) |

Before the split by generator the same bench printed 17.3, 16.7 and 20.1 uV (CI run of commit 5d6e70e), of which about 10 uV at fast_hot was the off top-plate switch integrated on Ci without the reset of p1.

The loop decks hold one integrator in one phase after a start-up transient of their own over 30 clock cycles. Their .op agrees with the transient within 0.9 % on Iq and 0.12 mV on the output common mode (all four loop decks at the three corners, CI run of commit f09e091, extracted amp). The common-mode probe sits between the driven outputs and everything they drive, so every common-mode loop passes it once. The inner path through Ci, the virtual grounds and the pair's tail, read with the CMFB held open at its sense inputs, has 23 to 39 dB of positive loop gain, and the whole common-mode loop 73 to 84 dB (same run).

The settling figure moved from 0.0539 to 0.0540 mV when reltol was halved from 1e-4 to 5e-5 (`signoff sim` at tt, schematic, first circuit). The whole-modulator decks run at reltol 1e-4, because at the default reltol the comparator's latch flipped within one time step in one cycle at fast_hot. They count 256 cycles from cycle 32: the CI run's slow_cold modulator deck of commit f09e091, run again outside CI over 416 cycles (extracted amp and bootswitch), gave 0.699219 or 0.703125, the two counts next to 0.7, over 256 cycles from every start between cycle 16 and 160 in steps of 8.

### Noise estimate

The noise row is an estimate from .noise plus sampled kT/C, taken generator by generator. The first integrator's deck (benches/int1_p2.sp) holds the circuit in p2 and runs .noise twice with the per-generator summary: once across Cs1 up to 10 GHz, since the charge that Cs1 carries away when p2 opens is Cs1 times that voltage, and once at the outputs up to 100 MHz. The deck gives each instance path a class, and a generator takes the class of its longest matching path. The post script stops on a generator that no class covers, and on generators that do not add up to .noise's own total within 0.1 %.

| term | generators | how it is formed |
|---|---|---|
| kT/C of int1 | none | 4 kT / (Cs1 OSR), both phases and both sides |
| op-amp white | thermal generators of the amp and the bias cell | density across Cs1, folded at fs over every alias in the sweep, referred 1:1 |
| op-amp flicker | flicker generators of the amp and the bias cell | as the white term |
| off top-plate switches | p1 top-plate switches, off in p2 on a virtual ground | current from the density at the outputs times (2 pi f Ci1)^2, then i/fs of charge per cycle through 1/(fs Cs1), in band |
| reference | the 100 Ohm reference resistors | as the white term |
| int2 | int1's op-amp terms, the white one scaled by fu2/fu1, and kT/C of Cs2 | divided by int1's gain at 4 kHz |

Two more figures are printed beside the estimate and are not added to it. The network figure is the noise of the p2 switches across Cs1, which the kT/C term already counts. The bench figure holds the fixture's ties and the phase and input resistors, which are not in the circuit.

In .noise a current into a virtual ground integrates on Ci without the reset that each p1 gives, so it reads as a 1/f^2 density if it is referred like a voltage. Read at the outputs and taken as charge per cycle, it counts once for each virtual ground that it drives. A generator across both virtual grounds takes its charge out of one and puts it into the other, and reads twice at the outputs with no special case. tests/test_noise.py plants 1 nS on one virtual ground and across both in a small ngspice deck and checks factors of 1 and 2 within 1 %. The reference is read from its own resistors across Cs1, so it reaches the input through Cs1 alone and not through the op-amp's noise gain.

Across Cs1 the op-amp's density is flat in band and rises above fu, where the output stage, the battery and the CMFB add to the first stage. The sampled white term therefore reads 1.17 to 1.18 times the density's floor folded over pi/2 fu, the figure the bench printed before (9.43 against 7.96 uV at tt, 9.91 against 8.46 uV at fast_hot, noise bench on commit f9c2208 and in the CI run of commit 5d6e70e, extracted amp). The post script carries the density beyond the sweep on as f^-2 and fails where that tail exceeds 5 % of a folded term. With the sweep ending at 1 GHz the network figure left 17.5 % beyond it (tt, extracted amp with 3 x 16 um Miller units on a scratch tree), so the sweep runs to 10 GHz.

The model bench still takes its white density and flicker from noise1.txt, the op-amp's density referred to its own input, which the deck writes as before. `measure.noise.model_noise` forms both from the split above. The model does not use it yet, for the reason listed in `signoff/pending` (model_noise_split).

The error budget (`make budget`) follows the same split. It evaluates the kit's BSIM4 flicker and channel noise of the pair and the loads, with no factor for the pair's gate capacitance, takes the off switches' current density as charge per cycle, and scales the first stage's white noise, folded over pi/2 fu, by its ratio to the noise bench's white term for the drawn op-amp (1.83, 1.80 and 1.81 in power at tt, slow_cold and fast_hot, commit f9c2208, extracted amp). That ratio is held when Cc moves, which errs high for a smaller Cc, since only the first stage's part grows with fu. Its flicker term agrees with the bench within 4 %. The budget reads the kit's BSIM4 noise parameters (NOIA to NOIC, EF, LINTNOI, RNOIA, RNOIB and the oxide and doping they need) from the tt, ss and ff sections of the combined models, together with each corner's length and MIM terms. The process corners change none of the noise parameters, so the corners differ mainly through fu and the MIM corner.

The budget's Miller rule takes the smallest unit whose sampled white term at fast_hot stays within 14 uV, what the 20 uV aim leaves beside kT/C, flicker and int2, and whose second pole the drawn 15 uA of Iq can place. That is 3 x 15.5 um (1.47 pF). Without the gate-capacitance factor a wider pair only lowers the total, so the pair keeps its drawn 4 x 25/1 um, and the loads could shrink to 3.5/3.5 um within the aim. The drawn 3 x 17.5 um and 6/6 um stay, and the budget's tests of the Miller unit, the sizes and the pair's noise minimum are listed expected failures. With 3 x 16 and 3 x 16.75 um units on scratch trees the slew bench's steepest chord read under 0.5 V/us at tt and fast_hot, because the output had finished slewing before the virtual grounds' common mode recovered, and at most 3.91 V/us at slow_cold (`signoff sim`, extracted amp, see Design failures, op-amp and CMFB).

### CPU time

Seconds of each bench in the CI run on a clean clone of commit 5d6e70e, from each run's start to its log's last write, with up to eight runs sharing eight cores. The whole of `.ci/run` took 44.5 minutes, above the 30 minutes aimed at: the modulator's spec runs took 40 minutes (2377 s) and its planted faults 4 minutes (253 s). The benches' runs add up to 18981 CPU seconds, of which the three agreement runs, the three whole-modulator runs, the tone and zero-input runs and the 33 start-up runs take three quarters.

| bench | runs | longest run, s | all runs, s |
|---|---|---|---|
| agreement (block runs, whole modulator, model) | 3 | 1371 | 3709 |
| modulator | 3 | 1203 | 3369 |
| tone | 1 | 1180 | 1180 |
| zero_input | 1 | 1029 | 1029 |
| startup (30 of them under mismatch) | 33 | 174 | 4776 |
| settling | 3 | 358 | 1051 |
| slew | 3 | 234 | 661 |
| cm_held | 3 | 225 | 658 |
| model (block runs and model) | 3 | 137 | 394 |
| flow | 1 | 189 | 189 |
| cm_kick | 3 | 59 | 158 |
| loop | 3 | 18 | 48 |
| loop_int1_p1, loop_int2_p2, loop_int2_p1 | 9 | | 139 |
| noise | 3 | 17 | 46 |
| comparator (30 under mismatch) | 33 | 26 | 754 |
| switch (30 under mismatch) | 33 | 13 | 386 |
| phases (30 under mismatch) | 33 | 13 | 378 |
| dac_driver (30 under mismatch) | 33 | 2 | 52 |
| decimator | 1 | 4 | 4 |
| planted faults (miller_unit, load_length, comb_short) | 3 | | 253 s of wall time |

The CI run of commit 8780fb5 takes longer. The modulator and model benches each run the block decks at their corner, the settling deck among them for the model's slow tail (about 16 minutes a run with eight runs sharing the cores), and the whole-modulator, tone and zero-input transients on the mirrored drawing ran about 1.5 times as long as before (the tone run passed 48 minutes). The planted fault load_length runs the model bench at three corners. That run had taken 86 minutes without reaching its planted faults when these notes were last written, so it is at least 56 minutes over the 30-minute aim. One attempt to shorten the whole-modulator transient, a larger step cap, did not shorten it (see Agreement).

## Model

model/loop.py is the behavioural model of the loop. Each cycle the comparator decides on the second integrator's output, with its offset and hysteresis, and both integrators then take their step against that bit's DAC level:

    v1[n+1] = p1 v1[n] + g1 (vin[n] + e1[n] - vref d[n])
    v2[n+1] = p2 v2[n] + g2 (v1[n] + e2[n] - vref d[n])

The pole p and gain g of each integrator follow from the op-amp's DC gain A and the coefficient Cs/Ci, as p = (1 + 1/A) / (1 + (1 + Cs/Ci)/A). Each step slews at the differential slew rate until the remaining error is SR tau, then settles with tau = 1 / (2 pi fu) until the end of the integration window, and is clipped at 0.8 V differential (the output range row). A small share of every step settles with the slow tail's own time constant from the start of the window, and what is left of it at the window's end is missing from the step. The noise e at each integrator's input holds the sampled kT/C (4 kT / Cs), the op-amp's white density folded over pi/2 fu, and its flicker as a seeded 1/f sequence. Capacitor mismatch draws each capacitor with a sigma of 1 %, the ratio accuracy better than 1 % that matching techniques give according to the thesis on low-voltage class-AB stages and a band-pass sigma-delta modulator (translated title), chapter 4, section 4.3.2. It is a cited figure, because the kit's MIM has no local mismatch. Noise and mismatch use numpy's seeded generator.

The model bench (`benches/model.py`, a command bench) simulates its blocks at the corner through signoff's header and netlist, with the extracted amp and bootswitch:

| block run | deck | parameters |
|---|---|---|
| first integrator in p2 | benches/int1_p2.sp | DC gain, loop fu, op-amp noise density (white floor and flicker) |
| second integrator in p2 | benches/int2_p2.sp | DC gain, loop fu |
| first integrator, full-scale steps | benches/model_slew.sp | single-ended slew rate of each output |
| first integrator, 0.4 V step in a stretched phase | benches/settling.sp | slow tail, share and time constant |
| comparator ramp | benches/comparator.sp | offset and hysteresis |
| phases | benches/phases.sp | integration window, p2d rising to p2 falling |
| one MIM unit of each integrator under a 1 V/us ramp | benches/model_caps.sp | Cs1, Ci1, Cs2 and Ci2 at the corner |

The slew bench reads each output on its own, so the differential rate of a step in either direction is the sum of the two outputs' rates. The slow tail is fitted to the settling deck's step as a straight line through the log of the residual from 300 ns to 3 us after p2d rises, the residual being taken against the output 5 us into the stretched phase. The fit gives the tail's share of the step at the start of the window and its time constant. The bench prints the model's own error 440 ns into a 0.4 V step as model_settling_mv, which is the settling row's measurement made on the model. Cs is four MIM units and Ci eight, so the capacitor deck scales one unit's charging current by the count. The second integrator takes the first one's slew rates and tail, because its op-amp is the same cell with a lighter load. The bench then runs the model at the corner's temperature with a 1 kHz tone at -6 dBFS over 1024 + 65536 cycles for four seeds, and prints each SNDR and the ones density at 0.2 V. Nothing is read from another bench, and the bench runs without mismatch, so its comparator offset is the systematic one.

The block figures that changed, from `signoff sim signoff/modulator.toml model --corner tt,slow_cold,fast_hot -j 1` on the tree of commit 35015fd (extracted amp and bootswitch, the fast_hot block figures from the modulator bench's run of the same decks). The transistors' settling error is the settling deck's, run as a block.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Cs1 / Cs2, fF (capacitor deck) | 999.9 / 250.0 | 1134.0 / 288.3 | 874.9 / 215.0 |
| differential slew rate, V/us | 8.04 | 7.16 | 8.46 |
| slow tail, share of the step (ppm) / time constant (ns) | 300 / 958 | 304 / 957 | 280 / 957 |
| settling error at 440 ns, model / transistors, mV | 0.0758 / 0.0744 | 0.0768 / 0.0754 | 0.0708 / 0.0704 |
| SNDR, four seeds, dB | 79.26 to 79.97 | 79.25 to 80.97 | 77.94 to 78.64 |

The 72 dB row holds at every corner. The 78 dB stretch is missed by one seed at fast_hot (77.94 dB), because the kit's low MIM corner there leaves Cs1 at 0.875 of nominal and raises its kT/C.

The planted fault load_length, run on a patched copy of the tree of commit 2bc9a2a (`signoff sim signoff/modulator.toml model --corner tt,slow_cold,fast_hot -j 1`), reads 72.52 to 73.86 dB at tt, 73.01 to 74.39 dB at slow_cold and 71.97 to 73.04 dB at fast_hot, so it still misses the 72 dB row at fast_hot.

SNDR is measured by `measure/sndr.py` from exactly 65536 bitstream samples (bit 1 at +0.5 V, bit 0 at -0.5 V) with a Hann window. The 1 kHz tone on bin 64 and two bins either side are the signal, and every other bin from 20 Hz to 4 kHz (bins 2 to 256), harmonics included, is noise and distortion. The measurement fails on a record of the wrong length, a tone off a bin, a level more than 1 dB from the expected one or a phase more than 90 degrees away, so a swapped bit polarity or a scale error can never produce a figure. Its pytest cases are in tests/test_sndr.py.

`make sweep-amplitude` runs the model bench at the three corners and then the model from -100 to 0 dBFS with each corner's parameters. `make sweep-offset` moves the comparator offset over plus and minus three times 8.02 mV, the largest sigma of the comparator's mismatch runs (fast_hot, schematic, CI run of commit 5d6e70e). Both write their results, failures included, in doc/sweeps/, with the command in each file's first line. The recorded sweeps come from the model bench on the tree of commit 5d6e70e, and the datasheet (doc/datasheet.md) plots them.

## Agreement

The modulator bench (`benches/modulator.py`, a command bench) runs the model's block decks at the corner and then the whole modulator once on transistors at 0.2 V (benches/modulator.sp), which writes the bit and both integrators' outputs. Density and power are read as before, the density from the bit over 256 cycles from cycle 32 and the power from the supply, reference and bias currents averaged over the same cycles. Both integrators' differential outputs are read 5 ns before each clock edge from cycle 32 to cycle 288. The transistor transient has no device noise and its MIM capacitors no local mismatch, so the model runs without noise or capacitor mismatch in both comparisons below.

- Density: the model starts from the outputs of cycle 32 and the bit of cycle 31 and runs the 256 cycles on its own, and the bench prints the difference of the two ones densities (density_difference, the agreement row). With a DC input this figure is fixed by the first integrator's charge balance, so nearly any stable model meets it.
- Trajectory: every cycle the model takes one step from the transistors' own outputs with the transistors' own bit, and the bench prints the RMS and the largest difference between the model's outputs and the transistors' at the next edge (traj_v1_rms_mv, traj_v1_max_mv, traj_v2_rms_mv, traj_v2_max_mv).

The model is restarted every cycle because a free run on the transistors' bits integrates every small step error of the transistor integrators, and the second integrator integrates it again. On the tt run below a free run from cycle 32 ended 3.5 mV away on v1 and 230 mV away on v2, so that figure would measure the transistors' offset rather than the model.

The trajectory bounds are set from the model's parameters and the bench's resolution, not from the compared trajectories, as the sum of four terms at the worst corner (slow_cold for tail and gain, fast_hot for the supply). The rule was written before any run was compared. Its gain term takes the slow_cold block run's gain, which was read after the tt trajectory and before the other two, and moved the v2 RMS bound from 0.48 to 0.49 mV.

| term | basis | v1, mV | v2, mV |
|---|---|---|---|
| slow tail | the model's residual of the largest step (0.35 V and 0.65 V), at the settling row's 0.0754 mV for 0.4 V, taken again in full | 0.066 | 0.123 |
| finite gain | (0.8 V swing + largest step) / A at 82.35 and 82.31 dB, for parasitic capacitance on the virtual grounds that the model does not carry | 0.088 | 0.111 |
| solver | reltol 1e-4 of both outputs at both samples, 2 reltol VDD at 1.6 V | 0.320 | 0.320 |
| reference droop | (Cs1 + Cs2) x 0.5 V on each 10 nF reference, through Cs/Ci | 0.063 | 0.063 |
| largest difference (row, rounded up) | sum | 0.54 | 0.62 |
| RMS (row, rounded up) | the solver term as uniform (divided by the square root of 3), the others in full | 0.41 | 0.49 |

The states are read where the output moves only with the slow tail, well under 1 uV in the 10 ns of the time-step cap, and kT/C is left out of both runs, so neither adds a term.

In the tt run (`signoff sim signoff/modulator.toml modulator --corner tt` on the tree of commit 2bc9a2a, extracted amp and bootswitch) the transistors read 0.096 and 0.153 mV on v1 and 0.251 and 0.426 mV on v2 (RMS and largest). A straight-line fit of each cycle's difference against its step shows steps 0.038 % (v1) and 0.095 % (v2) shorter than the model's, with offsets of -0.013 and -0.095 mV a step, which none of the four terms covers. These are the charge injection and parasitic capacitance that the model leaves out, and on v2 they take about two thirds of the bound.

At every corner the modulator bench reads as follows (`signoff sim signoff/modulator.toml modulator` at one corner a run, on the tree of commit 2bc9a2a for tt and e3d91f0 for slow_cold and fast_hot, whose bench code is the same; extracted amp and bootswitch). Density and power equal the figures read before the bench was merged.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ones density | 0.6992 | 0.6992 | 0.6992 |
| power, uW | 237.57 | 213.19 | 263.37 |
| density difference, model and transistors | 0 | 0.0039 | 0.0039 |
| v1 difference, RMS / largest, mV | 0.096 / 0.153 | 0.118 / 0.180 | 0.118 / 0.202 |
| v2 difference, RMS / largest, mV | 0.251 / 0.426 | 0.306 / 0.480 | 0.276 / 0.515 |

The recorded tt trajectory is kept in tests/cases/trajectory/tt.json (generated by tests/cases/make_trajectory.py, `make trajectory-case`), and tests/test_model.py replays it through the model with one fault each, against the rows' bounds read from signoff/modulator.toml:

| model with | v1 RMS / largest, mV | v2 RMS / largest, mV | rows |
|---|---|---|---|
| no change | 0.096 / 0.153 | 0.251 / 0.426 | met |
| 30 dB of gain in both integrators | 9.21 / 19.1 | 6.89 / 15.9 | all four missed |
| fu of 0.5 MHz in both integrators | 50.6 / 77.2 | 39.5 / 79.6 | all four missed |
| int2's coefficient times 0.3 | 0.096 / 0.153 | 126 / 252 | both v2 rows missed |
| 150 mV of comparator offset | 0.096 / 0.153 | 0.251 / 0.426 | met, a listed miss |

The comparator offset passes because the model replays the transistors' own bits, so its comparator never decides. Its test stands as an expected failure with that reason. The density comparison does not see it either: run on its own from the same state, each of the four broken models reads a density difference of 0.0039 (one bit in 256), against 0 for the unchanged model.

One attempt was made to shorten the whole-modulator run, which took 49 minutes for its transient at tt with the machine shared. The step cap was raised from the 10 ns print step to 25 ns (`tran 10n 291.30u 0 25n`) on a scratch copy of the tree of commit 2bc9a2a at tt. After 34 CPU minutes it held as many saved points as the unchanged deck running beside it (411 and 412 MB), so the step is set by the switching edges and the solver's tolerance rather than by the cap. The run was stopped without figures, and the deck keeps its 10 ns step.

## Decimator

The sinc3 decimate-by-64 filter (rtl/decimator.sv) is checked in Icarus against model/decimator.py, which gives each word and its valid flag at the edge where the RTL presents it. The cocotb bench (`make decimator`, or `benches/decimator/run.py` under signoff) drives five bitstreams, each after its own reset with the clock running: a 1 kHz tone at -6 dBFS and a 0.2 V DC input from the loop model, all ones, all zeros, and a seeded random stream whose density changes every 256 bits. The bit changes 5 to 40 ns after clk rises, and word and valid are compared at every cycle. The reset test starts from unknown inputs, asserts rst_n twice with the clock running, counts the output bits that are ever x or z, and fails if valid does not rise with the fourth word. The planted fault tests/faults/comb_short.patch (combs one bit short) gives failures = 13, the full-scale words of the all-ones stream (fault run of the CI run of commit f09e091, RTL in Icarus). cocotb comes from PyPI (2.0.1).

The decimator is taken through the kit's stock OpenROAD-flow-scripts flow on sky130hd by `make flow`, which runs flow/run.py on the configuration and constraints in flow/decimator/. Synthesis uses the slang front end with `-noabc`. The flow repairs timing at two corners, ss_n40C_1v40 and ff_100C_1v65, the Liberty nearest the 1.4 to 1.6 V supply, with a hold margin of 0.1 ns, at 40 % core utilization on two cores, and its KLayout DRC is run on the GDS. The script then times the final database and its SPEF in OpenSTA, one corner's Liberty at a time, with derates of 0.95 early and 1.05 late. The SDC places the bitstream 5 to 40 ns after clk and gives the consumer of word and valid 100 ns. It bounds the asynchronous rst_n to 20 ns in place of recovery and removal checks, because its release has no fixed phase to clk. The violations counted are route DRC, antenna, max slew, capacitance and fanout, and KLayout DRC. In the flow bench of the CI run of commit f09e091 the die is 153.2 um square and holds 1005 cells, 142 of them flip-flops, besides 280 tap cells and the fill.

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

The amp (one op-amp with its battery and its CMFB) is drawn by layout/amp.py, a klayout.db script, and `make layout` writes build/layout/amp.gds and build/layout/bootswitch.gds. The script draws every device itself from the kit's layers and rules. Devices sit in rows inside their guard rings, and every net runs as a horizontal met2 trunk in the channel between two rows. Source and drain stripes rise to the channel above on met1, and gates and capacitor plates drop to the channel below on met3 or met4.

The amp is drawn as two mirrored halves about a vertical centre line, so that each p net and its n net see the same wiring. Each row holds a centre group that is symmetric with p and n exchanged, with the p-side items on the left and their mirror images on the right.

- A p net and its n net share one met2 track, one on each side of the centre line, where neither crosses it. The x, y, Miller and output pairs and the clocks run between vss trunks.
- Risers join the trunks of a net that reaches several channels. They sit just outside the rows they pass, the p net's on the left and the n net's in the mirrored place on the right, with the signals innermost, then vss, the clocks and vdd.
- The input pair sits in its own n-well tied to tail, in two rows of ABBA and BAAB with a shorted dummy at each end.
- The three NMOS load units of both sides share their sources in one diffusion in the order A B B A A B, and so do the three output NMOS units. The PMOS units alternate between the sides.
- The Miller units are placed A B B A A B in a row of their own, the battery caps are mirrored about the centre, and the sense caps sit in A B B A between the two refresh caps.
- The vrefn nfet of the CMFB is drawn in the slot that mirrors the vrefp bootswitch. These two switches are different circuits, so their nets are the only ones without a mirror image.
- 10 um are left free beside both pair rows and beside the load group for the chopper's switches.
- The bootswitch's nfets with their body on bottom sit in a p-well isolated by deep n-well, whose n-well ring is tied to vdd. Its two pfets with their body on top have their own n-well. The amp places the bootswitch cell three times.

tests/test_layout_mirror.py reads the netlist that `signoff extract signoff/amp.toml amp` writes and compares the wiring capacitance of 16 mirrored pairs of nets, each pair's total and each coupling against its mirror, within 1 fF or 5 %, whichever is larger. It fails on a missing or unreadable netlist, so `make test` draws and extracts the amp first. The refresh caps' bottom plates and vrefp against vrefn differ by 1.2 to 2.3 fF, to p2 and vss, because of the two switches above, and stand as listed expected failures. Run on the extraction of the earlier drawing, whose trunks were ordered by net name, the same test finds 39 mismatches, among them the refresh caps' 11.6 against 26.8 fF.

`signoff run signoff/amp.toml` finds no DRC error in KLayout's kit deck or in Magic's full rules, netgen matches both cells, the amp's gain row holds on its extracted netlist at every corner (86.4, 82.3 and 83.4 dB, CI run of commit 8780fb5), and its last line is SIGNOFF PASS. The drawn amp covers 58164 um2 and the bootswitch 1878 um2 (the same run's area figures). The mirrored drawing with its vss shields and mirrored risers takes 1.8 times the area of the earlier one (32278 um2). The planted fault tests/faults/pair_finger.patch wires one pair finger to the other input, and LVS catches it. Magic extracts the nulling resistors as sky130_fd_pr__res_high_po_1p41, the kit's wrapper of res_high_po at w = 1.41 um. In the amp's configuration the bias cell and the integrator's network are simulated from their schematics, as parts of the bench.

Benches probe the amp's inner nets by their schematic names, and the top cell carries a label on each of them. The extracted netlist names them with underscores.

| label in the top cell | net in build/extracted/amp.spice |
|---|---|
| xop/xp, xop/xn | xop_xp, xop_xn |
| xop/yp, xop/yn | xop_yp, xop_yn |
| xcm/sense | xcm_sense |
| xop/cap_ap, xop/cap_bp | xop_cap_ap, xop_cap_bp |
| xop/cap_an, xop/cap_bn | xop_cap_an, xop_cap_bn |
| xcm/xbrp/top, xcm/xbrp/bottom | xcm_xbrp_top, xcm_xbrp_bottom |
| xcm/xbop/top, xcm/xbop/bottom | xcm_xbop_top, xcm_xbop_bottom |
| xcm/xbon/top, xcm/xbon/bottom | xcm_xbon_top, xcm_xbon_bottom |

The port p2b reaches no device of the cmfb, so it is labelled on a met2 pad of its own. `klayout -zz -r layout/plot.py` draws doc/amp_layout.png from the GDS.

![amp layout](doc/amp_layout.png)

## Set-up

The project needs ngspice, Magic, netgen, KLayout with its Python module (klayout from PyPI), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with numpy, pytest and cocotb, and the sign-off command `signoff`, which is installed on this machine. The datasheet's plots (doc/plots.py) also need matplotlib, outside CI. `signoff` runs the benches at the corners of the specification and judges every figure. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do the set-up work:

```
make modulator      # the whole modulator at the typical corner: density, power, agreement and trajectory at 0.2 V DC
make test           # the measurement, model and budget tests (pytest)
```

`make modulator` draws the amp and bootswitch first (`make layout`), because every bench simulates their extracted netlists. `make signoff` runs `signoff run signoff/amp.toml` (DRC, LVS and the amp's row on its extracted netlist) and then `signoff run signoff/modulator.toml` over every corner, and prints `signoff/pending`. `.ci/run` installs what it uses, runs the tests and then the whole sign-off. `make budget` prints the error budget, `make model` runs the model bench at tt, `make decimator` and `make flow` run the decimator's bench and flow, `make sweep-amplitude` and `make sweep-offset` record the model's sweeps, `make plot` redraws the layout picture and `make crossings` runs the crossing corners above, outside CI. `doc/plots.py` draws the datasheet's curves from the recorded sweeps and from loop bench run folders, and `doc/spec_table.py` writes the datasheet's table of rows from a sign-off run's spec/values.csv.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | the transistor-level cells and the levels above them |
| layout/ | the klayout.db script of the amp and bootswitch, and the layout plot |
| benches/ | ngspice decks, their post scripts, the model and whole-modulator command benches, and the decimator's cocotb bench and reset test |
| measure/ | density, tone, noise and SNDR measurements used by the benches |
| model/ | the behavioural model of the loop, its block runs and sweeps, the decimator's model, and the error budget |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's OpenROAD flow script, configuration and constraints |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet and its plots, recorded sweeps, design review, failure log |
