first integrator in its integration phase, loop gain by Tian probes and op-amp noise
.include cells/integrator.sp

.include benches/board.sp

* INPUT
vin_src in_board 0 dc {vcm} pwl(0 0 10u {vcm})
rinp in_board inp 1k
rinn in_board inn 1k

* PHASES
* Clocked for the start-up transient, with the dc values of the integration phase (p2, d1 on)
* for .op, .ac and .noise. d1 and d0 alternate so the zero input keeps the outputs near zero.
vp1 p1_s 0 dc 0 pulse(0 {vdd} 10u 2n 2n {0.5/fclk-14n} {1/fclk})
vp1b p1b_s 0 dc {vdd} pulse({vdd} 0 10u 2n 2n {0.5/fclk-14n} {1/fclk})
vp1d p1d_s 0 dc 0 pulse(0 {vdd} 10u 2n 2n {0.5/fclk-11n} {1/fclk})
vp2 p2_s 0 dc {vdd} pulse(0 {vdd} {10u+0.5/fclk} 2n 2n {0.5/fclk-14n} {1/fclk})
vp2b p2b_s 0 dc 0 pulse({vdd} 0 {10u+0.5/fclk} 2n 2n {0.5/fclk-14n} {1/fclk})
vd1 d1_s 0 dc {vdd} pulse(0 {vdd} {10u+0.5/fclk} 2n 2n {0.5/fclk-11n} {2/fclk})
vd0 d0_s 0 dc 0 pulse(0 {vdd} {10u+1.5/fclk} 2n 2n {0.5/fclk-11n} {2/fclk})
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp1d p1d_s p1d 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100
rd1 d1_s d1 100
rd0 d0_s d0 100

* FIRST INTEGRATOR, AMPLIFIER AND CMFB APART
xbias ibias vbp vrep vren vbd cmc icm2 vdd 0 bias $ the CMFB current enters cmc on the cmfb side of the probe
xnet inp inn vgp vgn outp outn vrefp vrefn p1 p1d p2 d1 d0 vdd 0 int_network unit=11.03
xop vgp_amp vgn_amp outp outn cmc_amp vbp vrep vren p1 p2 vdd vdd vdd 0 opamp
xcm outp outn cmc vrefp vrefn vbd p1 p1b p2 p2b vdd 0 cmfb

* NEXT STAGE
* The second integrator's input switches and sampling caps load the outputs. Its top plates
* sit at vss in p1 and at its virtual ground, also vss, in p2.
xs2p outp l2p p1d vdd 0 bootswitch
xs2n outn l2n p1d vdd 0 bootswitch
xc2p1 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p2 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p3 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2p4 0 l2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n1 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n2 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n3 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2n4 0 l2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* LOOP PROBES
* Series voltage and shunt current injection (Tian) where each loop is broken.
vtp vgp vgp_amp dc 0 ac 0
iip 0 vgp dc 0 ac 0
vtn vgn vgn_amp dc 0 ac 0
iin 0 vgn dc 0 ac 0
vtc cmc cmc_amp dc 0 ac 0
iic 0 cmc dc 0 ac 0

* FIXTURE
* The virtual grounds have no DC path in p2, so each is tied through 1 TOhm to a source set to its
* transient value. The other floating nodes hang on a capacitor from a driven node. Junction leakage
* of about 0.45 pA would move them by 0.45 V through 1 TOhm, so each is tied through 1 GOhm to a
* source that keeps its transient offset from that node: y from x (battery Cb), sense from the
* output common mode (CMFB caps), and each closed bootswitch's boosted node from its bottom plate.
rfix1 vgp fix1 1e12
vfix1 fix1 0 0
rfix2 vgn fix2 1e12
vfix2 fix2 0 0
rfix3 xop.yp fix3 1e9
bfix3 fix3 0 v = v(xop.xp) + v(off3)
voff3 off3 0 0
rfix4 xop.yn fix4 1e9
bfix4 fix4 0 v = v(xop.xn) + v(off4)
voff4 off4 0 0
rfix5 xcm.sense fix5 1e9
bfix5 fix5 0 v = (v(outp) + v(outn))/2 + v(off5)
voff5 off5 0 0
rfix6 xnet.xsdpp.top fix6 1e9
bfix6 fix6 0 v = v(xnet.xsdpp.bottom) + v(off6)
voff6 off6 0 0
rfix7 xcm.xbrp.top fix7 1e9
bfix7 fix7 0 v = v(xcm.xbrp.bottom) + v(off7)
voff7 off7 0 0

.control
set num_threads=1
save v(vgp) v(vgn) v(outp) v(outn) v(xop.xp) v(xop.xn) v(xop.yp) v(xop.yn) v(xcm.sense)
+ v(xnet.xsdpp.top) v(xnet.xsdpp.bottom) v(xcm.xbrp.top) v(xcm.xbrp.bottom)
+ @m.xop.xmpp1.msky130_fd_pr__pfet_01v8[id] @m.xop.xmpp2.msky130_fd_pr__pfet_01v8[id] @m.xop.xmpp3.msky130_fd_pr__pfet_01v8[id]

* START-UP, ENDING LATE IN THE INTEGRATION PHASE OF CYCLE 144
tran 10n 151.5u
let last = length(time) - 1
let tie1 = v(vgp)[last]
let tie2 = v(vgn)[last]
let tie3 = v(xop.yp)[last] - v(xop.xp)[last]
let tie4 = v(xop.yn)[last] - v(xop.xn)[last]
let tie5 = v(xcm.sense)[last] - (v(outp)[last] + v(outn)[last])/2
let tie6 = v(xnet.xsdpp.top)[last] - v(xnet.xsdpp.bottom)[last]
let tie7 = v(xcm.xbrp.top)[last] - v(xcm.xbrp.bottom)[last]
let iq_tran = abs(@m.xop.xmpp1.msky130_fd_pr__pfet_01v8[id][last] + @m.xop.xmpp2.msky130_fd_pr__pfet_01v8[id][last] + @m.xop.xmpp3.msky130_fd_pr__pfet_01v8[id][last])
let cm_tran = (v(outp)[last] + v(outn)[last])/2
alter vfix1 dc = $&tie1
alter vfix2 dc = $&tie2
alter voff3 dc = $&tie3
alter voff4 dc = $&tie4
alter voff5 dc = $&tie5
alter voff6 dc = $&tie6
alter voff7 dc = $&tie7
save all

* OPERATING POINT AGAINST THE TRANSIENT
op
let iq_op = abs(@m.xop.xmpp1.msky130_fd_pr__pfet_01v8[id] + @m.xop.xmpp2.msky130_fd_pr__pfet_01v8[id] + @m.xop.xmpp3.msky130_fd_pr__pfet_01v8[id])
let cm_op = (v(outp) + v(outn))/2
let iq_op_ua = iq_op*1e6
let iq_tran_ua = tran1.iq_tran*1e6
let cm_op_v = cm_op
let cm_tran_v = tran1.cm_tran
echo "op_iq_ua = $&iq_op_ua"
echo "tran_iq_ua = $&iq_tran_ua"
echo "op_cm_v = $&cm_op_v"
echo "tran_cm_v = $&cm_tran_v"
if abs(iq_op - tran1.iq_tran) > 0.05*abs(tran1.iq_tran)
  echo "Error: .op quiescent current differs from the transient by more than 5 %"
end
if abs(cm_op - tran1.cm_tran) > 5e-3
  echo "Error: .op output common mode differs from the transient by more than 5 mV"
end

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=180
ac dec 20 10 1g
let dm_v = v(vgp)
let dm_vi = i(vtp)
let amp_gain = (v(outp) - v(outn))/(v(vgp_amp) - v(vgn_amp))
alter vtp acmag=0
alter vtn acmag=0
alter iip acmag=1
alter iin acmag=1
alter iin acphase=180
ac dec 20 10 1g
let dm_t = -1/(1 - 1/(2*(ac1.dm_vi*v(vgp) - ac1.dm_v*i(vtp)) + ac1.dm_v + i(vtp)))
let dm_mag = mag(dm_t)
let dm_phase = 180/pi*cph(dm_t)
meas ac fu_dm when dm_mag=1 fall=1
meas ac phase_dm find dm_phase at=fu_dm
let gain_db = db(ac1.amp_gain[0])
let fu_mhz = fu_dm/1e6
let phase_margin_deg = phase_dm - 360*floor(phase_dm/360) - 180
echo "gain_db = $&gain_db"
echo "fu_mhz = $&fu_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
let fu1_hz = fu_dm
let fu2_hz = fu_dm*0.4/0.57
echo "fu1_hz $&fu1_hz" > params.txt
echo "fu2_hz $&fu2_hz" >> params.txt
echo "cs1_f 1e-12" >> params.txt
echo "ci1_f 2e-12" >> params.txt
echo "cs2_f 0.25e-12" >> params.txt
echo "ci2_f 0.5e-12" >> params.txt
echo "fs_hz 1.024e6" >> params.txt
* The references' 100 Ohm and the bias cell are in the analysed circuit, so their noise is already in the density.
echo "ref_bias_uvrms 0" >> params.txt
alter iip acmag=0
alter iin acmag=0

* COMMON-MODE LOOP THROUGH THE CMFB
alter vtc acmag=1
ac dec 20 10 1g
let cm_v = v(cmc)
let cm_vi = i(vtc)
alter vtc acmag=0
alter iic acmag=1
ac dec 20 10 1g
let cm_t = -1/(1 - 1/(2*(ac3.cm_vi*v(cmc) - ac3.cm_v*i(vtc)) + ac3.cm_v + i(vtc)))
let cm_mag = mag(cm_t)
let cm_phase = 180/pi*cph(cm_t)
meas ac fu_cm when cm_mag=1 fall=1
meas ac phase_cm find cm_phase at=fu_cm
let cm_phase_margin_deg = phase_cm - 360*floor(phase_cm/360) - 180
let cm_loop_gain_db = db(cm_t[0])
let cm_fu_mhz = fu_cm/1e6
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_fu_mhz = $&cm_fu_mhz"
echo "cm_loop_gain_db = $&cm_loop_gain_db"
alter iic acmag=0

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
