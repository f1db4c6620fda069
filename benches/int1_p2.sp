first integrator held in its integration phase, loop gain by Tian probes and op-amp noise
.param sampling=0
.csparam tstop = 40.18u
.include benches/int1_loop.sp

* SAMPLED VOLTAGE
* The charge that Cs1 holds when p2 opens is Cs1 times the voltage across it, so the noise is read there.
ecsp csp 0 xnet.tp xnet.bp 1
ecsn csn 0 xnet.tn xnet.bn 1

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

* GENERATOR CLASSES
* Term, referral and instance paths. A generator takes the line of its longest matching path.
* vground: a current into a virtual ground in p2, read at the outputs and referred as charge per
* cycle. sampled: read across Cs1 and folded at fs. Only opamp, switch and reference count in
* the estimate, because the network's own noise is the kT/C term and the bench's is not in the circuit.
echo "opamp sampled xamp xbias" > classes.txt
echo "switch vground xnet.xmtp1 xnet.xmtn1" >> classes.txt
echo "reference sampled rrefp rrefn" >> classes.txt
echo "network sampled xnet xs2p xs2n" >> classes.txt
echo "bench vground rfixvp rfixvn" >> classes.txt
echo "bench sampled rinp rinn rp1 rp1b rp1d rp2 rp2b rd1 rd0 rlinkp rlinkn rholdp rholdn" >> classes.txt
echo "bench sampled rfixyp rfixyn rfixsense rfixsip rfixsin rfixsdpp rfixsdnp rfixbrp rfixbop rfixbon" >> classes.txt
echo "bench sampled rfix_xs2p rfix_xs2n" >> classes.txt

* OP-AMP NOISE REFERRED TO ITS OWN INPUT, AND EACH GENERATOR AT THE OUTPUTS
* The second integrator uses the same op-amp cell, so its density is taken as the first's and
* its unity-gain frequency is scaled by its feedback factor (0.4 against 0.57).
set filetype=ascii
noise v(outp,outn) vtp dec 20 10 100meg 1
setplot previous
set wr_singlescale
wrdata noise1.txt inoise_spectrum
wrdata noise2.txt inoise_spectrum
write output.raw

* EACH GENERATOR ACROSS CS1
* The sweep runs to 10 GHz, where the switches and Cs1 have cut the density off.
noise v(csp,csn) vtp dec 20 10 10g 1
setplot previous
write sampled.raw
.endc
.end
