# Class-AB switched-capacitor delta-sigma modulator

The IP converts a differential audio-band signal (20 Hz to 4 kHz) to a one-bit stream at 1.024 MHz and to 19-bit words at 16 kS/s. It is a fully differential, second-order, one-bit switched-capacitor delta-sigma modulator on SKY130 for a heart-and-lung-sound patch that runs from one 1.5 V cell. Both integrators use a two-stage Miller op-amp with a class-AB output stage, whose NMOS gate hangs below the PMOS gate on a floating battery capacitor. A switched capacitor refreshes the battery every cycle from a replica of the output stage, through plain nfet switches in weak or moderate inversion with no voltage doubler. A sinc3 filter decimates the stream by 64.

We take the figures below from the CI run named under each table. The amp (op-amp, battery and CMFB) and the bootswitch are simulated from their extracted layouts, the other analog cells from their schematics, and the SNDR from the behavioural model, whose parameters come from block runs at the same corner.

## Block diagram

```
 inp,inn --1k--[int1: Cs1 1p, Ci1 2p]--v1--[int2: Cs2 .25p, Ci2 .5p]--v2--[comparator]--bit--+--> decimator --> word, valid
 vrefp,vrefn --+---------------------------+                              ^ strobe         |
 clk --> [phases] --> p1 p1d p2 p2d strobe -------------------------------+      [dac_driver] <+
 ibias --> [bias] --> both amps
```

The loop has two delaying integrators with all four coefficients at 0.5, so the noise transfer function is (1 - z^-1)^2 and the signal transfer function is a delay of two cycles. The ones density of the bitstream is (1 + vin / 0.5 V) / 2.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential signal, 0.5 V differential full scale about vcm = 0.75 V, from a 1 kOhm source |
| vrefp, vrefn | input | references, 1.0 V and 0.5 V, with board decoupling |
| ibias | input | bias current, 10 uA into a diode-connected nfet |
| clk | input | bit clock, 1.024 MHz |
| bit | output | bitstream, high when inp is above inn; it changes 5 to 40 ns after clk rises |
| vdd, vss | supply | 1.4 to 1.6 V |
| rst_n | input | decimator reset, asynchronous, asserted low |
| word[18:0] | output | decimator word, two's complement, -131072 to +131072 |
| valid | output | high from the fourth word after reset |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.4 | 1.5 | 1.6 | V |
| temperature | 0 | 27 | 70 | C |
| clock | | 1.024 | | MHz |
| bias current | | 10 | | uA |
| signal band | 0.02 | | 4 | kHz |
| input, differential peak | | | 0.5 | V |

The corners are tt (1.5 V, 27 C), slow_cold (ss, 1.4 V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.6 V, 70 C, resistors and capacitors low).

## Specification rows

Every locked row and every project row of signoff/modulator.toml is listed below with its figure at each corner. A range is given where a row has mismatch samples or several printed values (the model's four noise seeds). The noise figure is an estimate from .noise plus sampled kT/C.

<!-- specification table: begin -->
<!-- specification table: end -->

## Main curves

SNDR against input level comes from the model with each corner's block parameters (`make sweep-amplitude`, results and the parameters behind them in doc/sweeps/). It peaks at 80.9, 80.7 and 79.9 dB near -4 to -6 dBFS at tt, slow_cold and fast_hot, crosses 72 dB between -15 and -12 dBFS, and reaches 0 dB near -87 dBFS. From -2 dBFS the second integrator reaches its output range, taken as the 0.8 V differential of the output range row, and at 0 dBFS the loop overloads (about 50 dB). At -100 dBFS the measurement refuses the record at tt and fast_hot, because the tone reads more than 1 dB off its level, and the sweep lists that as a failure.

![SNDR against input level](sndr_vs_level.png)

The model's spectrum at -6 dBFS and tt shows the second-order shaping above the band. Its in-band floor holds the kT/C and op-amp noise.

![model spectrum](model_spectrum.png)

The differential loop gain of the first integrator in its integration phase is read with Tian probes on the extracted amp (`signoff sim signoff/modulator.toml loop --corner tt,slow_cold,fast_hot`).

![loop gain](loop_gain.png)

The amp's layout is drawn by layout/amp.py (32278 um2, with three bootswitches of 1878 um2 inside).

![amp layout](amp_layout.png)

## Power and figure of merit

The modulator draws 237.7 uW at 1.5 V and tt, decimator excluded (modulator bench, extracted amp and bootswitch). With the model's worst SNDR at -6 dBFS over the corners, 77.8 dB at fast_hot, the figure of merit SNDR + 10 log(bandwidth / power) is 77.8 + 10 log(4 kHz / 237.7 uW) = 150.0 dB.

## Offset

The offset is not trimmed. Over 10 mismatch seeds a corner the input-referred offset has a mean of -0.03 mV and a sigma of 0.95 to 0.97 mV (start-up bench, extracted amp). The comparator's own offset has a sigma of 7.1 to 8.0 mV, which the loop suppresses: over plus and minus three sigma (24 mV) the model's SNDR at -6 dBFS moves by less than 1 dB (`make sweep-offset`, doc/sweeps/offset.csv).

## Decimator

The sinc3 filter (rtl/decimator.sv) weights the bits 0 and 1, integrates them three times at the bit rate, decimates by 64 and takes three differences, then subtracts 2^17. The word is therefore 19-bit two's complement from -131072 (all zeros) to +131072 (all ones), at 16 kS/s. The first three words after reset still hold the zeros from before it, so valid rises with the fourth.

| frequency | droop |
|---|---|
| 1 kHz | 0.17 dB |
| 2 kHz | 0.67 dB |
| 4 kHz | 2.74 dB |

The droop is listed and not corrected. The stock OpenROAD flow on sky130hd places and routes the filter in 1005 cells on a die of 153.2 um square, with no violation and positive setup and hold slack at the ss 1.40 V and ff 1.65 V corners with a 5 % derate.

## Known limitations

- The op-amp's slew reaches 3.54 to 3.87 V/us at tt and slow_cold, against a project row of 4 V/us. The first integrator's settling, which the slew serves, is met with a margin of six.
- The worst device voltage of the bootswitch is 1.62 V at fast_hot, above VDD but within the 1.8 V rating.
- The model's SNDR misses the 78 dB stretch at fast_hot, where flicker noise of the op-amp is highest.
- The chopped first integrator is not built.
