# Design failures

Each entry is a failure met while the design was built, with its cause and its fix.

## Op-amp and CMFB

- **CMFB diode too small.** The cmc diode was one load unit while each side's loads are two, so it carried 4 uA and the stealer had to take 6 uA. The output common mode sat 58 mV high at tt. The diode is now two units (8 uA), with 2 uA in the stealer, and the error is about 3 mV.
- **GBW at its floor at slow_cold.** With Cc = 1.5 pF the GBW was 12.5 MHz at slow_cold, where the MIM is high, against the 12 MHz floor. Cc is now 1.3 pF (three units of 0.43 pF), for 14 to 15.5 MHz, and the slew is still about 5 V/us a side from 8 uA.
- **Shorted nulling resistor is no planted fault.** With Rz shorted the right-half-plane zero sits near 100 MHz and the phase margin only falls from 81 to 65 degrees, which still meets the row. The planted op-amp fault is a Miller unit drawn at 8.5 um instead of 14.5 um (54 and 51 degrees at tt and fast_hot).
- **Refresh cap left short at slow_cold under mismatch.** At the start of p2 the bottom plate of the vrefp refresh cap steps from the output to vrefp and lifts its top plate about 0.19 V above vbd. The vbd switch has its source at vbd (0.62 V) and its gate at 1.4 V, so it carries that charge off in weak inversion at only 40 to 75 nA. In mismatch sample 5 at slow_cold this switch came out 47 mV slow, its top plate was still 43 mV above vbd at the end of p2, and the output common mode sat 36.7 mV low while the sense node was only 6.3 mV below vbd. The stealer and its replica are now four 8/1 units each. At the same gm this puts vbd and the sense node 60 mV lower, which gives every vbd and sense switch that much more gate drive, and the refresh settles within 0.5 mV. With sample 5's draw kept (one 32/1 device in place of the four units) the error fell to 12.2 mV. Over the ten seeds at slow_cold it is now 3.4 to 11.2 mV, 8.0 mV without mismatch (`signoff sim signoff/modulator.toml startup --corner slow_cold --samples 10`, extracted amp). The extra devices shift the kit's draws, so these seeds are not the earlier ones.

## Switches, comparator and phases

- **Bootswitch overstress on rising steps.** The boost cap's bottom plate followed the input within picoseconds, so the gate reached a + VDD while b still lagged and one device saw 1.93 V at tt. A weak sampling device and a small MIM on the bottom plate now make it rise no faster than b follows a. The worst device voltage is 1.61 V at fast_hot.
- **Bootswitch slow to open near 1.15 V.** The release nfet had only VDD - Vin, about 0.25 V, of gate drive, and the gate stayed up to 1.5 V above the bottom plate at turn-off. The switch now opens by pulling the bottom plate down while the boost pfet still ties the gate to the top plate, and the control node rises only once the bottom plate is low.
- **Bootswitch stuck on for a whole phase at slow_cold.** With 1.15 V in, equal reset and sampling devices left the bottom plate at 0.47 V and the gate at 1.78 V, so the switch overlapped the vrefn switch. The reset device is now eight times stronger.
- **vrefn switch too slow at slow_cold.** At w = 2 um the integrator's nfet_01v8_lvt vrefn switch took 26 ns to settle from 1.15 V, against the 20 ns project row. It is now 4 um, as in the switch bench, for 12 ns.
- **Comparator hysteresis above 1 mV.** The SR latch's gates loaded the two StrongARM outputs differently depending on the stored state. Identical two-inverter buffers now sit on both sides, and the power-up skew is only in the latch's feedback pfets.
- **Too little non-overlap at fast_hot.** The first phase generator gave 1.1 ns of non-overlap and 1.0 ns of p1d delay at fast_hot. A longer delay chain (L = 0.85 um) and extra delay in the NOR feedback path give 3.6 ns and 2.3 ns.

## Benches

- **Small-signal fixture pulled off its bias by leakage.** The plan tied every floating node through 1 TOhm to a source at its transient value. About 0.45 pA of junction leakage on the battery node y and the CMFB sense node then moved them by 0.45 V, Iq fell to 0.2 nA and both outputs went to the rail in .op. The virtual grounds keep their 1 TOhm ties. The nodes that hang on a capacitor from a driven node (y on Cb from x, sense on its caps from the output common mode, a closed bootswitch's boosted node from its bottom plate) are tied through 1 GOhm to a source that holds their transient offset from that node, so the ties carry the leakage without shifting the bias and follow the driving node in .ac. The .op now agrees with the transient within 1.5 % on Iq and 3 mV on the output common mode.
- **Sampling-phase fixture off by 5 mV.** Held in p1, the .op's output common mode sat 4.6 to 5.5 mV above the transient's at the three corners, against the deck's 5 mV check, while the integration phase agreed within 3 mV. A few picoamperes into the held nodes through their 1 GOhm ties account for it. The ties now stay at 1 GOhm in the transient and drop to 10 MOhm before .op, and both phases agree within 0.1 mV and 0.1 % at fast_hot. A first try at 10 MOhm from the start drained the battery in the transient and moved Iq by 10 %.
- **Supply at 0 V in .op.** The board sources were PWL ramps only, so .op after the start-up transient saw their time-zero value and every node sat at 0 V. Each board source now has a dc value equal to its final value.
- **Common-mode loop phase starts at 180 degrees.** Broken at cmc, the CM loop still contains a weak positive path from the output common mode through Ci, the virtual grounds and the pair's tail. Its gain exceeds one, so the loop gain read at the break starts at 180 degrees instead of 0. The margin is read at the crossover, where the CMFB path dominates, and the start-up and held-output transients show the closed loop settling.

- **Comparator flipped by the solver at fast_hot.** In one cycle of the 0.2 V run the regenerated latch jumped to its other state in a single 0.4 ns step at the falling clock edge, while p1 was still high, and the bit changed in the middle of its cycle, which the density measurement refused. Near a small input the latch's decision also came out wrong with steps of 0.5 ns or more at the default reltol of 1e-3. Breakpoints every 0.5 ns after each rising edge did not cure it. The whole-modulator decks now run at reltol 1e-4. At tt that gave the same density (0.69922) and power as the default, and each whole-modulator run takes 17 to 19 minutes in CI.
- **Settling deck too slow at reltol 1e-5 and trtol 1.** The deck took 18 CPU minutes at tt. It now runs at reltol 1e-4 and vntol 1e-7 with the default trtol, and the measured window still has its 0.5 ns step clamp. Halving reltol moves the figure by 0.0001 mV, against the 0.05 mV allowed.
- **Stretched phase spoiled by the decision source.** The bench's q kept toggling after the clock was stretched, so d1 and d0 swapped in the middle of the measured phase and the outputs moved by 0.5 V. The q source now stops after cycle 149.

## Measurement code

- **Budget printed no flicker.** A factor of 1e-12 was applied twice. It showed on the first run.
- **A negative density passed the noise code.** Squaring hid the sign. The sign is checked before squaring.
- **Half-period clock error invisible.** A bit read only at mid-cycle holds across the edge, so a falling edge taken for a rising one went unseen. Each bit is now also read at a quarter and three quarters of its cycle and must not change.

## Layout

- **Source stripe too close to the gate contact.** The mcons of a source or drain stripe were centred on its li, which starts 0.08 um below the first licon, so the met1 stripe of a 2 um device reached 0.045 um below the diffusion and came within 0.13 um of the gate contact's met1 (met1.2). The mcons now stay within the span of the licons.
- **Small met3 landing pads.** Where a MIM's met4 strap meets its trunk, the met3 pad between via3 and via2 was 0.4 um square, under the 0.24 um2 minimum area (met3.6). It is now 0.5 um square.
- **Resistor contact enclosure.** The mcon array at each end of a res_high_po was centred in a box that left 0.03 um of met1 at its ends on both adjacent edges (m1.5). The rows are now placed from the middle of the contact with 0.065 um of met1 beyond them, as the kit draws it.
- **Port with no device.** The cmfb's p2b pin reaches no device, so the amp had no shape to carry its label and the match refused the layout. p2b is now labelled on a met2 pad of its own.
