Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was worked as a
concrete failing case, and the plan was changed before the cells were written. No limit of the
specification was eased. The last column names the bench, row or test that covers the case;
results of those runs are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - A 2 x 1000 um^2 input pair puts 2.5 to 5 pF on each virtual ground. Beta of int1 falls
       to 0.25 to 0.37 and fu to 2.4 to 3.5 MHz, so the 0.4 V step is 0.6 to 2 mV off at
       440 ns at slow_cold. int2 with the same cell gets beta 0.1.
     - The kit's flicker coefficients give about 2 uV for a pair of 100 to 200 um^2 a device
       in weak inversion, so the pair is 4 x 25/1 um a side (100 um^2). Cp is budgeted at
       0.5 pF, beta 0.57 (int2 0.4), GBW 12 to 20 MHz.
     - ``settling`` row at every corner, ``loop.fu_mhz`` and the project row ``loop_fu``
   * - R2
     - high
     - In .op, .ac and .noise the battery node y, the CMFB sense node and the virtual grounds
       touch only capacitors, gates and open switches, so their DC is set by gmin and leakage
       (y near vss, Iq = 0).
     - The loop and noise deck runs its own start-up transient to late in the integration
       phase of cycle 144 and ties each floating node to a bench source, then reports an error
       when the .op quiescent current or output common mode differs from the transient's by
       more than 5 % or 5 mV. The virtual grounds are tied through 1 TOhm to their transient
       values. About 0.45 pA of junction leakage would move y and the sense node by 0.45 V
       through 1 TOhm, so they and the boosted nodes of closed bootswitches are tied through
       1 GOhm to sources that keep their transient offset from the node that drives their
       capacitor. In the CI sign-off run (schematic) the .op agrees within 1.5 % and 3 mV
       at every corner.
     - ``benches/int1_p2.sp`` (benches ``loop`` and ``noise``)
   * - R3
     - high
     - At slow_cold and 1.4 V a transmission gate near 0.95 V is below threshold in both
       devices, and a weak-inversion vrefp PMOS takes 370 ns for the last 0.2 V.
     - Input switches of both integrators and the vrefp DAC switches are constant-VGS
       bootstrapped nfet_01v8 switches (``bootswitch``). vrefn switches are nfet_01v8_lvt.
     - ``switch`` bench at every corner (``switch_settling``, ``switch_device_voltage``),
       ``settling`` row
   * - R4
     - medium
     - A PMOS battery switch on the y side (0.52 to 0.62 V) conducts picoamps, so Iq would be
       uncontrolled.
     - Every battery switch is an nfet_01v8 with its gate at VDD, after the thesis on
       low-voltage class-AB stages and a band-pass sigma-delta modulator (section 2.4,
       table 2.1). The y side runs with 0.07 V of overdrive at slow_cold.
     - ``iq_p`` and ``iq_n`` rows at slow_cold
   * - R5
     - medium
     - With Ca/Cb = 0.2 the steady battery error is six times the per-cycle injection, and a
       10/0.3 um y-side switch at fast_hot shifts Iq by +14 % to +60 %.
     - Ca equals Cb (0.5 pF each), battery switches are minimum size with half-size dummies
       on the y side, and Iq is averaged over a whole clock period.
     - ``iq`` rows at fast_hot and under mismatch
   * - R6
     - medium
     - .noise of a frozen integrator has no path from the input. Referring op-amp noise
       through vref multiplies it by 3.3 to 8.4, and integrating white noise only in band
       drops its folding.
     - The estimate is the architecture's formula. Op-amp noise is referred 1:1 from a
       source in series with the op-amp's own input, and white noise is folded as
       S (pi/2) fu / OSR with fu from the Tian loop gain of the same deck.
     - ``noise`` row, ``tests/test_noise.py``
   * - R7
     - medium
     - A plain DFT of 256 bits carries the integrator's boundary term, and the 4 kHz ratio
       spans 0.969 to 1.032 over start phases.
     - A Hann-weighted least-squares fit of DC and the 4 kHz cosine and sine, taken as the
       component in phase with the known input, so a swapped polarity reads about -1.
     - ``tone`` row, ``tests/test_tone.py``
   * - R8
     - medium
     - At fast_hot with x = 0.68 V the input pair has only 0.27 to 0.32 V of VSD.
     - The output PMOS is sized for a large VSG, so x runs from about 0.25 to 0.6 V, and the
       pair runs in weak inversion.
     - ``opamp_gain`` row at fast_hot
   * - R9
     - medium
     - Each x node gets at most Itail/2, so the slew is 4 to 8 V/us, not 10 V/us.
     - The settling budget uses 4 V/us (50 ns for 0.2 V) and notes that SR/GBW is
       2 pi n UT in weak inversion.
     - ``settling`` row
   * - R10
     - medium
     - The CMFB diode node is a pole inside the CM loop at 3.8 to 5.3 MHz, below a CM
       crossover of 8.5 MHz, for 23 to 31 degrees of margin.
     - Stealer gm about a quarter of the diode's, load L of 2 um or less.
     - ``cm_phase_margin`` row at every corner
   * - R11
     - medium
     - With reltol 1e-3 the 0.5 mV settling row lies inside the solver's tolerance.
     - The settling deck alone sets reltol 1e-4 and vntol 1e-7 and clamps the step to 0.5 ns
       over the measured window. Reltol 1e-5 with trtol 1 took 18 CPU minutes a corner. One
       run at reltol 5e-5 (``signoff sim`` at tt, schematic) moved the figure by 0.0001 mV,
       against 0.05 mV allowed.
     - ``benches/settling.sp`` and its recorded run
   * - R12
     - medium
     - Seven whole-modulator runs, 33 start-up runs and the rest make 115 to 150 CPU minutes.
     - Tight options in one deck, faults aimed at short benches, CPU time of each bench
       recorded.
     - README, CPU time per bench
   * - R13
     - low
     - A symmetric power-up at zero input leaves q = qb, so AND decoding raises d1 and d0
       together or neither.
     - dac_driver decodes through a cross-coupled NOR pair gated by p2d, and the SR latch has
       a defined power-up state.
     - zero-input start-up run of the whole modulator
   * - R14
     - low
     - Bits weighted +1 and -1 give +2^18 for an all-ones stream, which a 19-bit word wraps.
     - Bits weighted 0 and 1, 2^17 subtracted after the last comb, valid low for the first
       three words.
     - decimator bench (not built yet, listed in ``signoff/pending``)
   * - R15
     - low
     - The stretch arithmetic used 15 uV of quantization noise.
     - The stretch is sized from the model's own quantization figure.
     - ``model_sndr_stretch`` (model not built yet, listed in ``signoff/pending``)

Second review
-------------

A second reading of the plan against the specification gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - S1
     - medium
     - The CMFB switches vrefp (1.0 V) and outputs of 0.35 to 1.15 V. At slow_cold and 1.4 V
       a vrefp PMOS of W/L = 10 moves 5 fC in p2 where a 0.1 pF refresh cap needs 25 fC, so
       the common mode settles near 0.55 V and moves with signal.
     - The CMFB switches that touch an output or vrefp are ``bootswitch`` cells.
     - ``cm_startup`` row, and the held-output common-mode run at slow_cold

Review of the first circuit
---------------------------

The first circuit met every locked transistor row on its schematic at three corners. It was
reviewed again from its netlists, benches and waveforms, with short runs where a case needed a
figure, and the review of the changes that followed added R22 to R26. Runs named below are
``signoff sim signoff/modulator.toml BENCH --corner C`` on the extracted amp and bootswitch
after the noise sizing, unless a row says otherwise. The CI figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R16
     - medium
     - Stability was shown for one loop of four. In p1 the first integrator has beta near 0.83
       and drives Cs2 and the CMFB refresh caps, and the second integrator (beta 0.4, the
       comparator as its load, its own CMFB) had no figure.
     - One fixture (``benches/loop.sp``) holds either integrator in either phase, so four
       decks give the differential and common-mode margins of each. The second integrator's
       input comes from a common-mode source, and its comparator sits in reset for .op and .ac.
       In the CI run (extracted amp, 12-unit tail) the worst margins are 76.2 deg for the
       first integrator in p2 and 70.7 deg in p1, both at fast_hot, and 83.8 and 82.3 deg for
       the second. The common-mode margins at the outputs are 57.9 to 68.5 deg.
     - ``loop``, ``loop_int1_p1``, ``loop_int2_p2``, ``loop_int2_p1`` at every corner, with
       the project rows ``int1_p1_phase_margin`` and the like
   * - R17
     - medium
     - Broken at cmc, the common-mode return ratio started at 180 deg with 47.5 dB, because the
       path from the output common mode through Ci, the floating virtual grounds and the tail
       has a gain above one. Its phase at crossover decided nothing.
     - The common-mode probe now sits between the driven outputs and all that they drive, so
       every common-mode loop passes it once (R23). The inner path alone is read with the
       sense inputs held at their operating point (``cm_inner_gain_db``, 26.8 dB at 179 deg
       at tt before the noise sizing, 23 to 38 dB over the four decks and three corners after it). A 20 mV kick of the output common mode at the start of p2 swings back by 3.3 to 3.7 % and
       leaves under 1 uV after 440 ns at the three corners (``cm_kick``, CI run).
     - ``cm_phase_margin`` and the project rows ``int1_p1_cm_phase_margin`` and the like;
       ``cm_kick_overshoot``, ``cm_kick_residual``
   * - R18
     - medium
     - The noise estimate was 27.6 uVrms at fast_hot against 30, with 21.5 uVrms of flicker
       where the budget allowed 7, and 12.0 uVrms of folded white noise against 4.4. The NMOS
       loads gave 89 % of the output noise at 1 kHz.
     - The budget reads the kit's BSIM4 noise parameters at each corner. The loads and the
       CMFB diode are 6/6 um (flicker down about five times, gm 0.6 of the pair's) and Cc is
       1.87 pF. The estimate was 17.8, 17.2 and 20.6 uVrms at tt, slow_cold and fast_hot
       (``noise`` at 70 C), and with the 12-unit tail that the slew asked for it is 17.3, 16.7
       and 20.1 uVrms in the CI run, with settling at 0.070 to 0.075 mV.
     - ``noise`` row at every corner, ``tests/test_budget.py``
   * - R19
     - low
     - The comparator decides on the p1 edge that also connects the second integrator's CMFB
       refresh caps to its outputs, a kick of about 0.13 (0.5 V - v2) that the loop absorbs as
       quantizer offset. In ``signoff sim signoff/modulator.toml kick --corner C`` (schematic,
       before the noise sizing) the kick peaks at 66.6, 39.9 and 66.4 mV at tt, slow_cold and fast_hot. Within the time a
       decision 0.05 mV from the threshold takes (0.88, 2.76 and 0.48 ns), the input of a
       comparator clocked by p1 moves by 14.8, 40.1 and 12.1 mV.
     - The comparator is clocked by strobe, a new output of the phases cell taken from n1 ahead
       of the delay chain and the p1 gate, which leads p1 by 2.4 to 4.7 ns. In the same runs
       the strobed comparator's input moves by 2.1, 2.0 and 2.6 mV, its own kickback. Two
       long-channel inverters on each comparator output keep the bit changing 6.8 to 15.9 ns
       after clk. The modulator's ports are unchanged, and at tt its density at 0.2 V is still
       0.6992.
     - ``kick`` bench (no rows, run by hand), ``phases_bit_delay`` rows, ``density`` row
   * - R20
     - low
     - At slow_cold the y-side battery switches run below threshold, not with the plan's
       0.07 V of overdrive.
     - The start-up bench records the share of the battery error that the p1 of cycle 2
       removes (``refresh_fraction_p`` and ``_n``) in every run, the mismatch runs included.
       At slow_cold, over 10 mismatch samples, it is 0.946 to 1.000 on the extracted amp (CI
       run), so each p1 removes at least 94 % of the difference between Cb and Ca. The size comment of the y-side switches now says that they run
       below threshold there.
     - ``startup`` goals under mismatch
   * - R21
     - low
     - cmfb joined its icm and cmc pins through a 340 Ohm poly strap with no function, and its
       comment claimed 0.2 V of overdrive on the vbd and sense switches (vbd is 0.616 V at
       slow_cold, 0.13 V below threshold).
     - The pins are merged and the strap is gone. The comment now says that these switches
       run below threshold and only move the small charge of a refresh.
     - LVS of the drawn amp (``signoff run signoff/amp.toml``)
   * - R22
     - high
     - Extraction renumbers devices, so probes such as @m.xint.xamp.xop.xmpp1...[id] vanish on
       the extracted amp, and the start-up and loop decks would void at every corner.
     - The output PMOS of each side has its own source pin (vddp, vddn), joined to vdd at the
       integrator level, and the benches read Iq through 0 V sources. Every inner net that a
       bench ties or probes carries a label in the amp's top cell. The loop deck's .op agrees
       with its transient within 0.1 % and 0.1 mV at fast_hot on the extracted amp.
     - ``startup`` and ``loop`` rows on the extracted amp
   * - R23
     - high
     - In the drawn amp the whole CMFB loop lies inside the cell, so no probe at cmc or at the
       output pins can break it.
     - The CMFB's sense inputs (senp, senn) are pins of their own, joined to the outputs at the
       integrator level, and the probe sits between the driven outputs and everything that
       they drive.
     - common-mode rows of the four loop decks
   * - R24
     - medium
     - A cascoded tail does not fit at slow_cold (0.35 V of VSD, VDsat near 0.16 V).
     - No cascode. The inner path keeps a gain above one, which is recorded, and the CMFB loop
       loop through all paths has 72 to 83 dB, more than 30 dB above it.
     - ``cm_inner_gain_db``, ``cm_kick``
   * - R25
     - medium
     - CI time did not close once the new rows, the drawn amp and the extracted transients were
       added.
     - A slow_cold run of the whole modulator (``signoff sim ... modulator --corner
       slow_cold``, schematic, before the noise sizing) gave a density of 0.699219 over 256
       cycles counted from any cycle from 16 to 160, and 0.703125 from cycle 8. The
       whole-modulator decks count from cycle 32, the agreement bench's too. The untrimmed
       offset comes from the start-up bench's own mismatch runs, with the DAC alternating for
       32 cycles after 150 us. The small-signal decks start up over 30 clock cycles instead of
       150 us, and their .op check still stops a deck whose bias has not settled. At slow_cold
       and fast_hot the gain, fu and noise figures did not move, and the margins moved by at
       most 0.5 degrees (``signoff sim ... loop_int1_p1 loop_int2_p1 loop_int2_p2 noise``). The
       CM kick lands in cycle 40 instead of 100.
     - README, CPU time of each bench
   * - R26
     - medium
     - An agreement run at -0.15 V would be printed under a locked row that reads 0.2 V.
     - The agreement bench runs the whole modulator at 0.2 V and starts the model from the
       transistor run's integrator outputs at cycle 32, the first counted cycle, over the same
       256 cycles.
     - ``agreement`` bench, ``agreement`` row

Review of the drawn amp, the model and the logic
------------------------------------------------

The landing with the amp drawn met every locked row on the extracted amp. It was reviewed again
from its netlists, layout, extraction, benches and waveforms, with short runs at one corner and
hand calculation, which added R27 to R35. The device count, sizes and terminals of the
extraction, the input pair's common centroid, the model's loop equations and its ideal SQNR, the
SNDR measurement, the decimator and its flow held up. Runs named below are ``signoff sim
signoff/modulator.toml BENCH`` on the extracted amp and bootswitch, on the tree of the commit
named, unless a row says otherwise. The CI figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R27
     - high
     - The two CMFB refresh caps were drawn unequal. The layout script ordered each channel's
       trunks by net name and placed the two refresh units at opposite ends of the sense row,
       so their plate-to-plate wiring came out at 11.6 and 26.8 fF beside a 0.1 pF unit. With
       the outputs held about 0.5 V apart the CM error read 14.5 mV on the extraction against
       2.2 mV on the schematic at tt.
     - The amp is drawn as two mirrored halves about one centre line, refresh caps and their
       switches included, with each p net's trunk and riser in the mirrored place of its n
       net's. The held-output bench runs the same deck on the drawn amp and on its schematic
       (with the extracted bootswitch in both), and project rows bound the difference to 2 mV.
       The test of the extracted mirror pairs finds 39 mismatches on the earlier drawing and
       none on the new one, apart from the vrefp bootswitch against the vrefn nfet, which are
       different circuits and stand as listed expected failures.
     - ``cm_held_layout_positive``, ``cm_held_layout_negative`` at every corner;
       tests/test_layout_mirror.py
   * - R28
     - medium
     - The same ordering left the op-amp core unsymmetric: xp to yn 16.0 fF against 0.6 fF
       from xn to yp, mp to outn 18.5 fF against 0.4 fF. The battery drove the two output
       NMOS 5 % apart.
     - As R27. The x, y, Miller and output pairs and the clocks run between vss trunks. The
       redraw added 51 fF of wiring to the tail, mostly to vss, and the slew rows, already
       open, fell further (see the pending list).
     - tests/test_layout_mirror.py; ``amp_gain`` and the loop rows on the extracted amp
   * - R29
     - medium
     - The agreement row could not fail for any stable model. With a DC input the ones density
       over 256 cycles is fixed by the first integrator's charge balance, so models with 30 dB
       of gain, 0.5 MHz of fu, a third of int2's coefficient or 150 mV of comparator offset all
       agreed within 0.008.
     - The locked row stays, and now reads the modulator bench, which simulates the block decks
       and the whole modulator once a corner. Beside it, the model is stepped from the
       transistor run's own sampled outputs with the run's own bit every cycle, and the RMS and
       largest difference of v1 and v2 over the 256 counted cycles are bounded. The bounds are
       the sum of the slow tail, finite gain, solver tolerance and reference droop at the worst
       corner, set before the trajectories were read. On the recorded tt trajectory the rows
       catch the gain, fu and coefficient faults. The comparator offset cannot be caught,
       because the replay takes the transistors' bits, and its test stays a listed miss.
     - ``traj_v1_rms``, ``traj_v1_max``, ``traj_v2_rms``, ``traj_v2_max`` at every corner;
       tests/test_model.py
   * - R30
     - medium
     - The noise split was wrong both ways. The off top-plate switches' current landed on Ci,
       where .noise integrated it without the reset of p1 (about 10 uV at fast_hot against
       0.05 uV in the circuit). The white term used the density's floor and a single pole,
       although the density rises above fu. The budget's flicker read 1.15 times high. The
       Miller capacitor and the slew rows had been traded against a term that does not exist.
     - The noise deck writes each generator across Cs1 and at the outputs, and a class file
       gives each instance path its term. Sampled terms are folded at fs, and a current on a
       virtual ground is referred as charge per cycle (twice for one across both). The drawn
       amp reads 17.21, 16.87 and 17.50 uV at tt, slow_cold and fast_hot (``noise`` on commit
       f9c2208). The budget then asks for 3 x 15.5 um of Cc. Units of 16 and 16.75 um were
       tried against the slew rows and did not close them, so 3 x 17.5 um stays and the miss is
       listed. The model still takes its white and flicker figures from the old split, for the
       reason given in the README's noise section.
     - ``noise`` row at every corner; tests/test_noise.py with a conductance planted on one
       virtual ground and across both (factors 1 and 2); tests/test_budget.py
   * - R31
     - low
     - The model took every capacitor at its nominal value, while the kit's low MIM corner
       makes them smaller at fast_hot.
     - The model and modulator benches measure one MIM unit of each integrator in the netlist
       of the corner: 874.9 and 215.0 fF at fast_hot, 0.875 and 0.860 of nominal
       (``modulator`` at fast_hot on commit e3d91f0).
     - ``model_sndr`` and the trajectory rows
   * - R32
     - low
     - The model's slewing and settling had no effect (1.6e-10 V left at 440 ns where the
       transistors leave 0.075 mV, a slow tail near 1 us), and single-ended slew rates were
       used as differential ones.
     - A differential step slews at the sum of the two single-ended rates, and a slow tail is
       fitted from the settling deck's step. The model's own settling error at 440 ns is
       0.0758, 0.0768 and 0.0708 mV against the transistors' 0.0744, 0.0754 and 0.0704 mV at
       tt, slow_cold and fast_hot (``model`` on commit 35015fd).
     - ``model_settling_mv`` of the model bench against the ``settling`` row
   * - R33
     - low
     - The README listed labels (xop/cap_ap and the like) that the GDS did not carry, and the
       start-up bench probes those nets, so a layout fault would have voided it.
     - Every inner net that a bench probes is labelled in the top cell, and the README's table
       lists exactly the labels that the GDS carries.
     - ``startup`` rows on the extracted amp
   * - R34
     - low
     - The reference noise was referred with the op-amp's noise gain (Ci + Cs + Cp)/Ci = 1.75
       instead of Cs/Ci = 0.5.
     - The reference resistors are read from their own generators across Cs1: 0.127 uV.
     - ``noise`` row
   * - R35
     - low
     - In the settling deck the qb source started at VDD while the supply was still at 0 V.
     - qb is the supply's ramp less the q pulses. The settling figure moved from 0.075, 0.075
       and 0.070 mV to 0.0744, 0.0754 and 0.0704 mV (``model`` on commit 35015fd).
     - ``settling`` row
