# Design failures

Each entry is a failure met while the design was built, with its cause and its fix.

## Op-amp and CMFB

- **CMFB diode too small.** The cmc diode was one load unit while each side's loads are two, so it carried 4 uA and the stealer had to take 6 uA. The output common mode sat 58 mV high at tt. The diode is now two units (8 uA), with 2 uA in the stealer, and the error is about 3 mV.
- **GBW at its floor at slow_cold.** With Cc = 1.5 pF the GBW was 12.5 MHz at slow_cold, where the MIM is high, against the 12 MHz floor. Cc is now 1.3 pF (three units of 0.43 pF), for 14 to 15.5 MHz, and the slew is still about 5 V/us a side from 8 uA.
- **Slew below 4 V/us at tt and slow_cold.** In the slew bench (`signoff sim signoff/modulator.toml slew`, schematic) a 0.25 V full-scale step of the first integrator took 20 % to 80 % at 3.92 and 3.86 V/us (positive and negative output) at tt and 3.48 V/us at slow_cold, against 4 V/us, and at 4.5 V/us at fast_hot. After the noise sizing (Cc = 1.87 pF) the extracted amp gave 2.70 and 2.65 V/us at tt. Two causes add up. The first stage gave at most 8 uA to each x, so I/Cc was 4.3 V/us before any parasitic. The tail is now 12 units (24 uA) and each side has three load units, which keeps the current density and the headroom of both and gives 6.4 V/us into Cc. The loop margins still hold (71 degrees at 12.6 MHz at fast_hot in the sampling phase).
- **Slew read through linear settling.** With fu near 6 MHz, the 20 % to 80 % interval of a 0.25 V step was mostly linear settling, so the figure read about 0.63 of I/Cc. The row now reads the steepest 5 ns chord of the output in the direction of its step. When p2 closes, the bottom-plate step pulls the common mode of the virtual grounds down by about 0.15 V, each output jumps up to 0.2 V the wrong way through Ci, and the jump unwinds at 9 to 11 V/us as the virtual grounds and the pair's tail recover, well above I/Cc. The chord search starts only where the output is back at its level from before the edge and the virtual grounds' common mode is back within 10 mV of its p1 level. On the extracted amp with the 12-unit tail this gives 3.97 / 3.97 V/us at tt, 3.61 / 3.64 V/us at slow_cold and 4.07 / 4.47 V/us at fast_hot (`signoff sim signoff/modulator.toml slew`). The falling side is the slower one, because the tail node, with the pair's n-well on it, is still rising after the common-mode jump and takes part of the tail current. The rows stay open.
- **Slew read short through a phase-edge glitch.** The first slew measurement took the first passage through the 20 % level, which at tt was a 1 ns glitch at the p2 edge, and gave 3.41 V/us. The step is now timed from the last passage through 20 %.
- **Shorted nulling resistor is no planted fault.** With Rz shorted the right-half-plane zero sits near 100 MHz and the phase margin only falls from 81 to 65 degrees, which still meets the row. The planted op-amp fault is a Miller unit drawn at 8.5 um instead of 14.5 um (54 and 51 degrees at tt and fast_hot).
- **Noise budget and circuit apart.** The budget allowed about 7 uV for pair and load flicker and 4.4 uV of folded white noise, while the noise deck read 21.5 and 12.0 uV at fast_hot (27.6 uV in all). The budget bounded the loads with a weak-inversion 1/(WL) flicker term and gave them a classical channel noise at a fraction of the pair's gm. The 8/2 um loads in fact ran in weak inversion with the same gm as the pair, and the kit's holistic channel noise (RNOIA, RNOIB) gives them about three times the classical figure. The budget now evaluates the kit's own BSIM4 flicker and channel-noise equations per corner and agrees with the noise deck within 3 %. From it the loads went to 6/6 um, which cuts their flicker five times and their gm to 0.6 of the pair's, and Cc went to 1.87 pF for the white term. The estimate is now 17.8, 17.2 and 20.6 uV at tt, slow_cold and fast_hot. With the 12-unit tail the budget's flicker term reads 1 to 6 % below the noise deck's, about half of it from the pair's length modulation, which the budget leaves out.
- **Refresh cap left short at slow_cold under mismatch.** At the start of p2 the bottom plate of the vrefp refresh cap steps from the output to vrefp and lifts its top plate about 0.19 V above vbd. The vbd switch has its source at vbd (0.62 V) and its gate at 1.4 V, so it carries that charge off in weak inversion at only 40 to 75 nA. In mismatch sample 5 at slow_cold this switch came out 47 mV slow, its top plate was still 43 mV above vbd at the end of p2, and the output common mode sat 36.7 mV low while the sense node was only 6.3 mV below vbd. The stealer and its replica are now four 8/1 units each. At the same gm this puts vbd and the sense node 60 mV lower, which gives every vbd and sense switch that much more gate drive, and the refresh settles within 0.5 mV. With sample 5's draw kept (one 32/1 device in place of the four units) the error fell to 12.2 mV. Over the ten seeds at slow_cold it is now 3.4 to 11.2 mV, 8.0 mV without mismatch (`signoff sim signoff/modulator.toml startup --corner slow_cold --samples 10`, extracted amp). The extra devices shift the kit's draws, so these seeds are not the earlier ones.
- **Miller capacitor held by the slew bench.** Split by generator, the white share no longer sets Cc. The budget allows 3 x 15.5 um (1.47 pF), where the drawn 15 uA of Iq can still place the second pole, and the drawn amp's estimate is at most 17.5 uV against the 20 uV aim. Two smaller units were tried on scratch trees (`signoff sim signoff/modulator.toml noise slew loop loop_int1_p1 settling --corner tt,slow_cold,fast_hot -j 2`, extracted amp, the first of them with noise and slew only):
  1. 3 x 16 um (1.57 pF): steepest chord 0.034 / 0.038 V/us at tt, 3.81 / 3.91 at slow_cold and 0.044 / 0.027 at fast_hot, where 20 % to 80 % gave 4.65 / 4.40, 4.32 / 4.18 and 5.55 / 5.21 V/us. Noise 17.49, 17.11 and 17.84 uV, differential margin 76.9, 80.8 and 72.8 deg in the noise deck.
  2. 3 x 16.75 um (1.71 pF): chord 0.31 / 0.46 V/us at tt, 3.67 / 3.77 at slow_cold and 0.16 / 0.029 at fast_hot (20 % to 80 %: 4.24 / 4.03, 3.97 / 3.81, 4.95 / 4.74). Noise 17.34 and 16.98 uV at tt and slow_cold. Margins 79.5 and 84.0 deg (61.6 and 64.2 common mode) with int1 in p2, 73.8 to 77.7 deg (55.5 to 61.7) in p1, settling 0.070 to 0.075 mV. At fast_hot the small-signal .op found the vrefp DAC bootswitch off (boosted gate at 1.38 V against 2.29 V with 17.5 um units), so the loop (89.9 deg) and noise (24.3 uV) figures there are void.

  At tt and fast_hot the output finished slewing before the virtual grounds' common mode came back within 10 mV of its p1 level, so the chord search saw only the settling tail. Slow_cold, the corner that misses, gained only 0.15 to 0.3 V/us. The drawn 3 x 17.5 um stays and the slew rows stay open.

  Two bench faults remain from these runs and are not mended. The slew bench opens its chord search only once the virtual grounds' common mode has recovered, so it cannot judge a Cc below 17.5 um. The loop and noise fixtures tie only the boosted node's offset of the vrefp DAC bootswitch, so its .op can still find the switch off with another Cc. Neither touches the drawn 17.5 um, whose chord and operating point were read correctly at every corner, and no row fails on either. Both must be mended before Cc is tried again.

## Switches, comparator and phases

- **Drawn bootswitch too slow at slow_cold.** On the extracted cell the switch took 23 ns at slow_cold against 20 ns. The layout puts about 55 fF on the boosted top and gate nodes (the top n-well, wiring and the gates they drive), so the 206 fF boost cap lifted the gate by 79 % of VDD instead of 91 %, and the main device ran near VGS 1.1 V. The boost cap is now 12 x 12 um (295 fF) and the main device 4 um wide, for 18.7 ns at slow_cold (19.1 ns at worst over 10 mismatch samples).
- **Input edge read as slow settling.** The switch bench first gave 283 ns on the drawn bootswitch. Its vrefn window ran past the input edge that the bench makes 200 ns before the next on phase, where the off switch's 3 fF of a-to-b coupling kicks the load by 0.5 mV. The window now closes before that edge.
- **Bootswitch overstress on rising steps.** The boost cap's bottom plate followed the input within picoseconds, so the gate reached a + VDD while b still lagged and one device saw 1.93 V at tt. A weak sampling device and a small MIM on the bottom plate now make it rise no faster than b follows a. The worst device voltage is 1.61 V at fast_hot.
- **Bootswitch slow to open near 1.15 V.** The release nfet had only VDD - Vin, about 0.25 V, of gate drive, and the gate stayed up to 1.5 V above the bottom plate at turn-off. The switch now opens by pulling the bottom plate down while the boost pfet still ties the gate to the top plate, and the control node rises only once the bottom plate is low.
- **Bootswitch stuck on for a whole phase at slow_cold.** With 1.15 V in, equal reset and sampling devices left the bottom plate at 0.47 V and the gate at 1.78 V, so the switch overlapped the vrefn switch. The reset device is now eight times stronger.
- **Bootswitch devices above VDD at the 'on' edge.** The drawn cell's worst device voltage is 1.553 V at tt, 1.526 V at slow_cold and 1.621 V at fast_hot (switch bench, CI run of commit 5d6e70e), against a VDD of 1.5, 1.4 and 1.6 V; the 1.8 V row is met. Two transients cause it. At tt and slow_cold the gate floats for a moment as control falls, and about 8 fF of extracted wiring capacitance between the control and gate nets pulls it 0.05 to 0.11 V below vss, so xcharge's gate sees the top plate plus that. At fast_hot the bottom plate is released before the main device closes on a load held at the other end of the range (1.15 V onto 0.35 V across 1 pF from 1 kOhm). a then falls by 0.5 V within 0.4 ns and pulls the bottom plate, the main device's p-well body, 20 mV below vss through its junctions, so xcontrolafter and xcontroldown see VDD plus the undershoot. Three changes were tried on edited copies of the extracted netlist that `signoff sim signoff/modulator.toml switch` wrote at fast_hot and slow_cold: (1) the wiring capacitance from control to gate and to bottom cut from 7.7 and 7.3 fF to 0.5 fF each: 1.471 V at slow_cold and 17.35 ns of settling there, but 1.662 V at fast_hot, where the bottom plate now fell 62 mV below vss; (2) on top of (1), the reset released later through a longer inverter pull-down (L of 0.3, 0.5 and 1 um): 1.675, 1.690 and 1.655 V at fast_hot; (3) on top of (1), more bottom-plate capacitance to vss (xslow of 4.5, 6 and 8 um a side): 1.650, 1.639 and 1.627 V at fast_hot, with 19.15, 22.1 and 27.9 ns of settling at slow_cold against 20 ns. None holds every device within VDD, and the drawn cell stays as it is, listed in signoff/pending.
- **vrefn switch too slow at slow_cold.** At w = 2 um the integrator's nfet_01v8_lvt vrefn switch took 26 ns to settle from 1.15 V, against the 20 ns project row. It is now 4 um, as in the switch bench, for 12 ns.
- **Comparator hysteresis above 1 mV.** The SR latch's gates loaded the two StrongARM outputs differently depending on the stored state. Identical two-inverter buffers now sit on both sides, and the power-up skew is only in the latch's feedback pfets.
- **Comparator strobed into the CMFB refresh kick.** The comparator decided on p1, the edge that connects the second integrator's refresh caps to its outputs. The kick reaches 40 to 67 mV a few ns after p1 rises, and a decision within 0.05 mV of the threshold was still open when it arrived. The comparator is now clocked by strobe, a copy of p1 taken before the delay chain (design review R19).
- **Bit too early after the strobe.** With the earlier strobe the bit changed 4.7 ns after clk rose at fast_hot, under the 5 ns the decimator needs. Each comparator output now passes two long-channel inverters (L = 1.5 and 0.85 um), and the bit changes 6.8 to 15.9 ns after clk over the corners.
- **DAC lines overlap on a swap inside p2d.** A first dac_driver bench swapped q and qb in the middle of p2d, and d1 and d0 crossed at 0.72 V at tt. The NOR pair breaks before it makes by one gate delay only, which the 1 ns output edges swallow. The SR latch holds the bit from the decision to the next clock edge, so the case cannot occur in the modulator and was dropped from the bench.
- **Too little non-overlap at fast_hot.** The first phase generator gave 1.1 ns of non-overlap and 1.0 ns of p1d delay at fast_hot. A longer delay chain (L = 0.85 um) and extra delay in the NOR feedback path give 3.6 ns and 2.3 ns.

## Benches

- **Small-signal fixture pulled off its bias by leakage.** The plan tied every floating node through 1 TOhm to a source at its transient value. About 0.45 pA of junction leakage on the battery node y and the CMFB sense node then moved them by 0.45 V, Iq fell to 0.2 nA and both outputs went to the rail in .op. The virtual grounds keep their 1 TOhm ties. The nodes that hang on a capacitor from a driven node (y on Cb from x, sense on its caps from the output common mode, a closed bootswitch's boosted node from its bottom plate) are tied through 1 GOhm to a source that holds their transient offset from that node, so the ties carry the leakage without shifting the bias and follow the driving node in .ac. The .op now agrees with the transient within 1.5 % on Iq and 3 mV on the output common mode.
- **Sampling-phase fixture off by 5 mV.** Held in p1, the .op's output common mode sat 4.6 to 5.5 mV above the transient's at the three corners, against the deck's 5 mV check, while the integration phase agreed within 3 mV. A few picoamperes into the held nodes through their 1 GOhm ties account for it. The ties now stay at 1 GOhm in the transient and drop to 10 MOhm before .op, and both phases agree within 0.1 mV and 0.1 % at fast_hot. A first try at 10 MOhm from the start drained the battery in the transient and moved Iq by 10 %.
- **Common-mode probe read -6 dB flat.** The first output probe injected its current on the load side of the series source and read the voltage there, while the differential probe works on the driving side. Both now inject and read on the side of the amp's outputs, and the loop reads 74 dB at DC with 81 deg of margin at tt (first circuit).
- **Inner path read the same as the whole loop.** With the sense inputs held, the sense node's tie still followed the loaded outputs' common mode, so the CMFB stayed closed through the fixture and the inner path read 73.9 dB like the whole loop. The tie now follows the sense inputs, and the inner path reads 26.8 dB at 179 deg (tt, first circuit).
- **Supply at 0 V in .op.** The board sources were PWL ramps only, so .op after the start-up transient saw their time-zero value and every node sat at 0 V. Each board source now has a dc value equal to its final value.
- **Common-mode loop phase starts at 180 degrees.** Broken at cmc, the CM loop still contains a weak positive path from the output common mode through Ci, the virtual grounds and the pair's tail. Its gain exceeds one, so the loop gain read at the break starts at 180 degrees instead of 0. The margin is read at the crossover, where the CMFB path dominates, and the start-up and held-output transients show the closed loop settling.

- **Comparator flipped by the solver at fast_hot.** In one cycle of the 0.2 V run the regenerated latch jumped to its other state in a single 0.4 ns step at the falling clock edge, while p1 was still high, and the bit changed in the middle of its cycle, which the density measurement refused. Near a small input the latch's decision also came out wrong with steps of 0.5 ns or more at the default reltol of 1e-3. Breakpoints every 0.5 ns after each rising edge did not cure it. The whole-modulator decks now run at reltol 1e-4. At tt that gave the same density (0.69922) and power as the default, and each whole-modulator run takes 17 to 19 minutes in CI.
- **Settling deck too slow at reltol 1e-5 and trtol 1.** The deck took 18 CPU minutes at tt. It now runs at reltol 1e-4 and vntol 1e-7 with the default trtol, and the measured window still has its 0.5 ns step clamp. Halving reltol moves the figure by 0.0001 mV, against the 0.05 mV allowed.
- **Comparator decisions at random near the threshold.** At reltol 1e-4 the comparator bench's decisions were not monotonic within about 0.1 mV of the threshold, so one sample read -0.13 mV of hysteresis. The fine pass of the ramp now runs at reltol 1e-5, and 1e-6 gave the same flip points.
- **Options lost on reset.** The comparator bench's second pass decided at random over a 3 mV band, because `reset` after `alterparam` drops options set in .control and the pass ran at the default reltol. The deck sets reltol with `.options` and sets it again after each reset.
- **Phases bench input smaller than the offset.** The first phases bench gave the comparator plus and minus 20 mV, and in 4 of 30 mismatch runs the bit stopped changing. It now gets 100 mV, 14 sigma of the offset.
- **Stretched phase spoiled by the decision source.** The bench's q kept toggling after the clock was stretched, so d1 and d0 swapped in the middle of the measured phase and the outputs moved by 0.5 V. The q source now stops after cycle 149.
- **Off top-plate switch read as flicker.** In p2 the p1 top-plate switch is off between a virtual ground and vss. .noise integrates its channel noise current on Ci with no reset, so the deck reads a 1/f^2 density at the input and counts it in the flicker term: about 10 uV at fast_hot, 2.7 uV at tt and 0.7 uV at slow_cold. In the circuit each p1 clears that charge, and it adds well under 0.1 uV. The noise bench now reads it at the outputs and refers it as charge per cycle: 0.004 to 0.055 uV.
- **CM error under 1 mV taken for a lost prefix.** With the 6/6 loads the start-up deck's common-mode error is 0.69 mV at fast_hot, and the sign-off command judged the row as not measured, since the figure is far under its 25 mV limit. The start-up and held-output benches now list these figures in as_printed (0.66 and 0.62 mV in the held-output deck).
- **Closed bootswitch found off by .op.** Widening the bias cell's 4/2 mirror units to 8/2, so that the vbp sinks would have 0.1 V beyond saturation at slow_cold instead of 0.084 V, changed nothing in the first integrator's network. Yet the loop deck's .op at fast_hot then found the vrefp DAC bootswitch (xsdpp) with 0.22 V of VGS instead of 0.83 V, with the same tie on its boosted node. Its channel noise added about 10 uV in band, and the differential margin read 95 instead of 82 degrees. The fixture ties only the boosted node's offset from the bottom plate, so the switch's gate can settle at a second operating point. The mirror change was taken back at first. With the stiffer ties and the 30-cycle start-up of the loop decks, the 8/2 units no longer move any loop or noise figure (0.1 degree and 0.01 uV at most, three corners, extracted amp), so they are in, and the vbp sinks keep 0.106 V beyond saturation at slow_cold (schematic).

- **Output range set by recovery from the rail.** The high edge of outn and the low edge of outp were read on the staircase just after it left the rail, where the CMFB was still pulling the common mode back by a fraction of a millivolt a cycle. That moved each side's steps by more than 0.35 % of 50 mV, so outn's high edge read 1.107 V, 1.138 V after the staircase was lengthened and 1.118 V after the tail change, while outp's low edge read 0.31 V at tt where outn's read 0.10 V. The bench now runs a third staircase back across the whole range, and every edge is walked outward from the common mode on a staircase that started at the other rail. An edge that the staircase never passes reads as no range.
- **Noise split at the loop probe.** The noise bench read the op-amp's density referred to the loop probe, took its floor below fu times a single pole as the white term and the rest of the band as flicker. The density rises above fu, where the output stage, the battery and the CMFB add to the first stage, so the white term read low, and every current into a virtual ground was counted as a voltage. The budget also divided the pair's noise by its gate capacitance against the network's, which read the flicker about 1.15 times high. The deck now writes each generator across Cs1 and at the outputs, a class file names the term of each instance path, and the post script folds the sampled terms at fs and takes currents on a virtual ground as charge per cycle. The drawn amp reads 17.21, 16.87 and 17.50 uV at tt, slow_cold and fast_hot, against 17.27, 16.71 and 20.15 before (`signoff sim signoff/modulator.toml noise --corner tt,slow_cold,fast_hot -j 2` on commit f9c2208, extracted amp).
- **Noise sweep too short for the network.** The sweep across Cs1 first ended at 1 GHz, where the p2 switches' density had not fallen far enough: carried on as f^-2 it left 17.5 % of the network figure beyond the sweep, and the post script refused the run (tt, 3 x 16 um Miller units on a scratch tree). The sweep now ends at 10 GHz.
- **Decision source up before the supply.** The settling deck's qb source started at VDD while the supply was still at 0 V, which forward biases the DAC driver's junctions at power-up. qb is now the supply's ramp less the q pulses, so it starts at 0 V. The settling figure moved from 0.075 to 0.074 mV at tt (block run of the modulator bench, extracted amp).

## Sign-off configuration

- **Goals on bench figures.** The untrimmed offset and the battery refresh were first recorded as goals on startup.offset_mv and the like. The sign-off command takes goals only on rows (spec.NAME), so the CI run of commit 70a248a ended SIGNOFF FAIL on its goals after every row had been judged. They are now stretch rows with no bound (mean and sigma for the offset) and goals on those rows.

## Measurement code

- **Budget printed no flicker.** A factor of 1e-12 was applied twice. It showed on the first run.
- **A negative density passed the noise code.** Squaring hid the sign. The sign is checked before squaring.
- **Half-period clock error invisible.** A bit read only at mid-cycle holds across the edge, so a falling edge taken for a rising one went unseen. Each bit is now also read at a quarter and three quarters of its cycle and must not change.
- **Reference noise referred through the op-amp's noise gain.** The noise deck took the 100 Ohm reference resistors as part of the op-amp's density, so .noise referred them with (Ci + Cs + Cp)/Ci = 1.75, where the reference reaches the output with Cs/Ci = 0.5. They are now read from their own generators across Cs1 and reach the input 1:1: 0.127 uV at every corner.
- **Model slew without effect.** The model took the slew bench's single-ended rates as differential ones and settled with one pole alone, so a 0.4 V step left 1.6e-10 V at 440 ns where the transistors leave 0.075 mV. A differential step now moves at the sum of the two outputs' rates, and a slow tail fitted to the settling deck's step (about 300 ppm of the step with a time constant near 1 us) is added to every step.
- **Model capacitors at nominal.** The model took 1 pF and 0.25 pF at every corner, while the kit's low MIM corner makes them smaller at fast_hot. The capacitors now come from a deck that measures one unit of each integrator in the netlist of the corner, which reads 874.9 and 215.0 fF there, 0.875 and 0.860 of nominal (`signoff sim signoff/modulator.toml modulator --corner fast_hot`, extracted amp).
- **Agreement that cannot fail.** With a DC input the ones density over 256 cycles is fixed by the first integrator's charge balance, so models with 30 dB of gain, 0.5 MHz of fu, a third of int2's coefficient or 150 mV of comparator offset all agreed within 0.008. The model is now also stepped from the transistors' own outputs with their own bits, and both integrators' outputs are compared cycle by cycle.

## Layout

- **Source stripe too close to the gate contact.** The mcons of a source or drain stripe were centred on its li, which starts 0.08 um below the first licon, so the met1 stripe of a 2 um device reached 0.045 um below the diffusion and came within 0.13 um of the gate contact's met1 (met1.2). The mcons now stay within the span of the licons.
- **Small met3 landing pads.** Where a MIM's met4 strap meets its trunk, the met3 pad between via3 and via2 was 0.4 um square, under the 0.24 um2 minimum area (met3.6). It is now 0.5 um square.
- **Resistor contact enclosure.** The mcon array at each end of a res_high_po was centred in a box that left 0.03 um of met1 at its ends on both adjacent edges (m1.5). The rows are now placed from the middle of the contact with 0.065 um of met1 beyond them, as the kit draws it.
- **Port with no device.** The cmfb's p2b pin reaches no device, so the amp had no shape to carry its label and the match refused the layout. p2b is now labelled on a met2 pad of its own.
- **Budget left behind by the tail change.** After the tail went to 12 units the budget still sized the op-amp for 8, so its search picked a 4 x 20/1 pair, 5/5 loads and 1.98 pF, none of them drawn. The pair is now sized for the least worst-corner total (a wider finger adds little gm in weak inversion and divides the input with its gate capacitance) and the loads as the smallest unit within the 20 uV aim, which gives the drawn 4 x 25/1 and 6/6 um. Its white-noise share still asks for 3 x 18 um of Cc where 3 x 17.5 um is drawn, which is listed.
- **Noise estimate over the budget's aim at fast_hot.** The budget aims at 20 uV in all, and the drawn op-amp reads 20.14 uV at fast_hot (noise bench, CI run of commit 5d6e70e, extracted amp), of which about 10 uV is the off top-plate switch above. Three sizings were tried against that aim: (1) loads 6/6 um and Cc 1.87 pF for the white share, with the 8-unit tail: 20.6 uV; (2) the 12-unit tail with the pair at its noise minimum (4 x 25/1 um): 20.14 uV; (3) the budget's own 3 x 18 um Miller units on a scratch copy of the drawn amp (`signoff sim` of noise at fast_hot and of slew at the three corners, extracted amp): 20.06 uV, with the slew falling from 3.92 / 4.12 to 3.91 / 3.99 V/us at tt and from 3.53 / 3.62 to 3.43 / 3.52 V/us at slow_cold. Meeting the aim on the bench would take more Cc still, which the slew rows cannot give, so 3 x 17.5 um stays drawn and the miss is listed. Split by generator, the same drawn amp reads 17.50 uV at fast_hot, within the aim (Benches, noise split at the loop probe).
- **Block decks voided on the extracted amp.** The first model bench run stopped at the loop deck's transient operating point, because the deck's ties named the amp's inner nets by their schematic paths (xamp.xop.yp), which the extracted amp does not have. signoff renames them in a plain deck, but the model bench writes its own decks. It now writes a drawn cell's inner nets by their extracted names (xamp.xop_yp), as signoff does.
- **Refresh caps and op-amp nets drawn unequal.** The layout script ordered every channel's trunks by net name and drew the two CMFB refresh caps at the two ends of the sense row. Their plate-to-plate wiring came out at 11.6 and 26.8 fF, and the op-amp's halves differed too (xp to yn 16.0 fF against 0.6 fF from xn to yp, mp to outn 18.5 fF against 0.4 fF). With the outputs held apart the output CM error read 14.5 mV on the extraction against 2.2 mV on the schematic at tt. The amp is now drawn as two mirrored halves, with each p net's trunk and riser in the mirrored position of its n net's, and tests/test_layout_mirror.py compares every mirrored pair on the extraction. The old drawing fails it on 39 couplings. With the final drawing the held-output CM error reads 2.5 and 2.9 mV at tt, 4.3 and 4.5 mV at slow_cold and 1.5 and 1.9 mV at fast_hot on the extraction, against 2.2 and 2.2, 3.5 and 3.0, and 0.3 and 13.2 mV on the schematic (`signoff sim signoff/modulator.toml cm_held`, positive and negative). The schematic's 13.2 mV at fast_hot is its own, and it stayed at 13.3 mV in a scratch copy of that run whose input held the outputs 0.57 V apart instead of 0.61 V. The vrefp bootswitch and the vrefn nfet are the only parts with no mirror image, so their nets and the refresh caps' bottom plates stay listed as expected failures of that test.
- **Sense riser beside the p2 riser.** In the first mirrored drawing every riser pair of both halves was placed in the order the nets were met, so the sense riser ran beside the p2 riser at each edge (3.25 fF from sense to p2, 0.53 fF before) and the refresh caps' top plates had a trunk beside p1. The held-output CM error rose to 21.9 and 22.3 mV at tt, against 2.2 mV on the schematic. The clock trunks now run between vss trunks, and the clock risers lie outside the vss riser, which leaves 0.39 fF from sense to p2 and 2.4 and 2.7 mV at tt (`signoff sim signoff/modulator.toml cm_held`, extracted amp).
- **Slew lost to full-width trunks.** The first mirrored drawing placed every riser at the block edge, beyond the four bootswitch slots, so the tail, x and input trunks ran the full 236 um width between vss shields (tail 270 fF and xp 137 fF of wiring, against 196 and 123 fF before). The slew at tt fell to 3.59 and 3.36 V/us (`signoff sim signoff/modulator.toml slew --corner tt`, extracted amp), against 3.92 and 4.12 in the CI run. Each riser now sits just outside the rows it passes, and the Miller units are back in a row of their own above the output PMOS, which leaves 247 fF on tail and 124 fF on xp. The slew at tt is then 3.60 and 3.52 V/us (same command), still short of the earlier drawing's. The tail keeps 51 fF more than before, most of it to vss, and the inputs 10 to 13 fF more, and where the tail's share comes from has not been found. At slow_cold and fast_hot the same drawing reads 3.24 / 3.21 and 3.99 / 3.93 V/us, against 3.53 / 3.62 and 4.24 / 4.21 before (`signoff sim signoff/modulator.toml slew --corner slow_cold,fast_hot`, extracted amp). The slew rows were already open and stay listed with these figures.
