first integrator held in its integration phase, loop gain by Tian probes and op-amp noise
.param sampling=0
.csparam tstop = 40.18u
.include benches/int1_loop.sp

.control
* NOISE PARAMETERS
let fu1_hz = ac2.fu_dm
let fu2_hz = ac2.fu_dm*0.4/0.57
echo "fu1_hz $&fu1_hz" > params.txt
echo "fu2_hz $&fu2_hz" >> params.txt
echo "cs1_f 1e-12" >> params.txt
echo "ci1_f 2e-12" >> params.txt
echo "cs2_f 0.25e-12" >> params.txt
echo "ci2_f 0.5e-12" >> params.txt
echo "fs_hz 1.024e6" >> params.txt
* The references' 100 Ohm and the bias cell are in the analysed circuit, so their noise is already in the density.
echo "ref_bias_uvrms 0" >> params.txt

* OP-AMP NOISE REFERRED TO ITS OWN INPUT
* The second integrator uses the same op-amp cell, so its density is taken as the first's and
* its unity-gain frequency is scaled by its feedback factor (0.4 against 0.57).
noise v(outp,outn) vtp dec 20 10 100meg
setplot previous
set wr_singlescale
wrdata noise1.txt inoise_spectrum
wrdata noise2.txt inoise_spectrum
.endc
.end
