* The including deck sets unit, sampling and tstop, drives inp and inn, loads outp_l and outn_l,
* and lists in boosted_load the bootswitches of that load, each with its own tie (voff_NAME).
.include cells/integrator.sp
.include cells/amp.sp
.include cells/bias.sp
.include benches/board.sp

* PHASES
* Clocked in the transient, and held in the integration phase (sampling = 0: p2, d1 on) or in the
* sampling phase (sampling = 1: p1 and p1d on, DAC off) for the small-signal analyses. d1 and d0
* alternate in the transient so a zero input keeps the outputs near zero.
vp1 p1_s 0 dc {sampling*vdd} pulse(0 {vdd} 10u 2n 2n {0.5/fclk-14n} {1/fclk})
vp1b p1b_s 0 dc {(1-sampling)*vdd} pulse({vdd} 0 10u 2n 2n {0.5/fclk-14n} {1/fclk})
vp1d p1d_s 0 dc {sampling*vdd} pulse(0 {vdd} 10u 2n 2n {0.5/fclk-11n} {1/fclk})
vp2 p2_s 0 dc {(1-sampling)*vdd} pulse(0 {vdd} {10u+0.5/fclk} 2n 2n {0.5/fclk-14n} {1/fclk})
vp2b p2b_s 0 dc {sampling*vdd} pulse({vdd} 0 {10u+0.5/fclk} 2n 2n {0.5/fclk-14n} {1/fclk})
vd1 d1_s 0 dc {(1-sampling)*vdd} pulse(0 {vdd} {10u+0.5/fclk} 2n 2n {0.5/fclk-11n} {2/fclk})
vd0 d0_s 0 dc 0 pulse(0 {vdd} {10u+1.5/fclk} 2n 2n {0.5/fclk-11n} {2/fclk})
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp1d p1d_s p1d 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100
rd1 d1_s d1 100
rd0 d0_s d0 100

* INTEGRATOR
xbias ibias vbp vrep vren vbd icm1 icm2 vdd 0 bias
xnet inp inn vgp vgn outp_l outn_l vrefp vrefn p1 p1d p2 d1 d0 vdd 0 int_network unit={unit}
xamp vgp_amp vgn_amp outp outn senp senn vddp vddn vbp vrep vren vbd icm1 vrefp vrefn p1 p1b p2 p2b vdd 0 amp

* OUTPUT-STAGE SUPPLIES
viqp vdd vddp 0
viqn vdd vddn 0

* SENSE INPUTS
* Joined to the loaded outputs, as in the integrator. For the inner-path figure the link opens
* and the sense inputs are held at their operating point, which opens the CMFB loop alone.
rlinkp senp outp_l 1m
rlinkn senn outn_l 1m
rholdp senp holdp 1e15
rholdn senn holdn 1e15
vholdp holdp 0 dc 0
vholdn holdn 0 dc 0

* LOOP PROBES
* Series voltage and shunt current injection (Tian). The differential loop is broken at the amp's
* inputs. The common-mode probe sits between the driven outputs and all that they drive (Ci,
* the CMFB's sense inputs and the next stage), so every common-mode loop passes it once.
vtp vgp vgp_amp dc 0 ac 0
iip 0 vgp dc 0 ac 0
vtn vgn vgn_amp dc 0 ac 0
iin 0 vgn dc 0 ac 0
vtop outp outp_l dc 0 ac 0
iiop 0 outp dc 0 ac 0
vton outn outn_l dc 0 ac 0
iion 0 outn dc 0 ac 0

* FIXTURE
* The virtual grounds float in both phases and are tied through 1 TOhm to a source at their
* transient value. Nodes that hang on a capacitor from a driven node are tied to a source that
* keeps their transient offset from that node, so junction leakage cannot move their bias: y from
* x (battery Cb), sense from the sense inputs' common mode, and the boosted node of each
* bootswitch from its bottom plate.
rfixvp vgp fixvp 1e12
vfixvp fixvp 0 0
rfixvn vgn fixvn 1e12
vfixvn fixvn 0 0
rfixyp xamp.xop.yp fixyp 1e9
bfixyp fixyp 0 v = v(xamp.xop.xp) + v(offyp)
voffyp offyp 0 0
rfixyn xamp.xop.yn fixyn 1e9
bfixyn fixyn 0 v = v(xamp.xop.xn) + v(offyn)
voffyn offyn 0 0
rfixsense xamp.xcm.sense fixsense 1e9
bfixsense fixsense 0 v = (v(senp) + v(senn))/2 + v(offsense)
voffsense offsense 0 0
rfixsip xnet.xsip.top fixsip 1e9
bfixsip fixsip 0 v = v(xnet.xsip.bottom) + v(offsip)
voffsip offsip 0 0
rfixsin xnet.xsin.top fixsin 1e9
bfixsin fixsin 0 v = v(xnet.xsin.bottom) + v(offsin)
voffsin offsin 0 0
rfixsdpp xnet.xsdpp.top fixsdpp 1e9
bfixsdpp fixsdpp 0 v = v(xnet.xsdpp.bottom) + v(offsdpp)
voffsdpp offsdpp 0 0
rfixsdnp xnet.xsdnp.top fixsdnp 1e9
bfixsdnp fixsdnp 0 v = v(xnet.xsdnp.bottom) + v(offsdnp)
voffsdnp offsdnp 0 0
rfixbrp xamp.xcm.xbrp.top fixbrp 1e9
bfixbrp fixbrp 0 v = v(xamp.xcm.xbrp.bottom) + v(offbrp)
voffbrp offbrp 0 0
rfixbop xamp.xcm.xbop.top fixbop 1e9
bfixbop fixbop 0 v = v(xamp.xcm.xbop.bottom) + v(offbop)
voffbop offbop 0 0
rfixbon xamp.xcm.xbon.top fixbon 1e9
bfixbon fixbon 0 v = v(xamp.xcm.xbon.bottom) + v(offbon)
voffbon offbon 0 0

.control
set num_threads=1
save v(vgp) v(vgn) v(outp_l) v(outn_l) v(xamp.xop.xp) v(xamp.xop.xn) v(xamp.xop.yp) v(xamp.xop.yn)
+ v(xamp.xcm.sense) v(senp) v(senn) i(viqp) i(viqn)
+ v(xnet.xsip.top) v(xnet.xsip.bottom) v(xnet.xsin.top) v(xnet.xsin.bottom)
+ v(xnet.xsdpp.top) v(xnet.xsdpp.bottom) v(xnet.xsdnp.top) v(xnet.xsdnp.bottom)
+ v(xamp.xcm.xbrp.top) v(xamp.xcm.xbrp.bottom) v(xamp.xcm.xbop.top) v(xamp.xcm.xbop.bottom)
+ v(xamp.xcm.xbon.top) v(xamp.xcm.xbon.bottom)
foreach n $boosted_load
  save v({$n}.top) v({$n}.bottom)
end

* START-UP, ENDING LATE IN THE HELD PHASE OF CYCLE 30
* Thirty cycles settle the bias, the battery and the CMFB. The .op check below stops the deck
* where they have not.
tran 10n $&tstop
let last = length(time) - 1
let value = v(vgp)[last]
alter vfixvp dc = $&value
let value = v(vgn)[last]
alter vfixvn dc = $&value
let value = v(xamp.xop.yp)[last] - v(xamp.xop.xp)[last]
alter voffyp dc = $&value
let value = v(xamp.xop.yn)[last] - v(xamp.xop.xn)[last]
alter voffyn dc = $&value
let value = v(xamp.xcm.sense)[last] - (v(senp)[last] + v(senn)[last])/2
alter voffsense dc = $&value
let value = v(xnet.xsip.top)[last] - v(xnet.xsip.bottom)[last]
alter voffsip dc = $&value
let value = v(xnet.xsin.top)[last] - v(xnet.xsin.bottom)[last]
alter voffsin dc = $&value
let value = v(xnet.xsdpp.top)[last] - v(xnet.xsdpp.bottom)[last]
alter voffsdpp dc = $&value
let value = v(xnet.xsdnp.top)[last] - v(xnet.xsdnp.bottom)[last]
alter voffsdnp dc = $&value
let value = v(xamp.xcm.xbrp.top)[last] - v(xamp.xcm.xbrp.bottom)[last]
alter voffbrp dc = $&value
let value = v(xamp.xcm.xbop.top)[last] - v(xamp.xcm.xbop.bottom)[last]
alter voffbop dc = $&value
let value = v(xamp.xcm.xbon.top)[last] - v(xamp.xcm.xbon.bottom)[last]
alter voffbon dc = $&value
foreach n $boosted_load
  let value = v({$n}.top)[last] - v({$n}.bottom)[last]
  alter voff_{$n} dc = $&value
end
* The ties hold the bias of the small-signal analyses. At 1 GOhm they barely load the transient,
* but a few picoamperes into the held nodes put the sampling phase's .op common mode 5 mV away
* from the transient's, so they drop to 10 MOhm for .op, .ac and .noise.
foreach tie yp yn sense sip sin sdpp sdnp brp bop bon
  alter rfix{$tie} = 1e7
end
foreach n $boosted_load
  alter rfix_{$n} = 1e7
end
let iqp_tran = i(viqp)[last]
let iqn_tran = i(viqn)[last]
let cm_tran = (v(outp_l)[last] + v(outn_l)[last])/2
save all

* OPERATING POINT AGAINST THE TRANSIENT
op
let iqp_op = i(viqp)
let iqn_op = i(viqn)
let cm_op = (v(outp_l) + v(outn_l))/2
let op_iq_ua = iqp_op*1e6
let tran_iq_ua = tran1.iqp_tran*1e6
let op_cm_v = cm_op
let tran_cm_v = tran1.cm_tran
echo "op_iq_ua = $&op_iq_ua"
echo "tran_iq_ua = $&tran_iq_ua"
echo "op_cm_v = $&op_cm_v"
echo "tran_cm_v = $&tran_cm_v"
if abs(iqp_op - tran1.iqp_tran) > 0.05*abs(tran1.iqp_tran)
  echo "Error: .op quiescent current (positive side) differs from the transient by more than 5 %"
end
if abs(iqn_op - tran1.iqn_tran) > 0.05*abs(tran1.iqn_tran)
  echo "Error: .op quiescent current (negative side) differs from the transient by more than 5 %"
end
if abs(cm_op - tran1.cm_tran) > 5e-3
  echo "Error: .op output common mode differs from the transient by more than 5 mV"
end
let value = v(outp_l)
alter vholdp dc = $&value
let value = v(outn_l)
alter vholdn dc = $&value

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
let loop_gain_db = db(dm_t)
let loop_phase_deg = dm_phase
set wr_singlescale
wrdata loop_gain.txt loop_gain_db loop_phase_deg
alter iip acmag=0
alter iin acmag=0

* COMMON-MODE LOOP AT THE OUTPUTS
alter vtop acmag=1
alter vton acmag=1
ac dec 20 10 1g
let cm_v = v(outp)
let cm_vi = i(vtop)
alter vtop acmag=0
alter vton acmag=0
alter iiop acmag=1
alter iion acmag=1
ac dec 20 10 1g
let cm_t = -1/(1 - 1/(2*(ac3.cm_vi*v(outp) - ac3.cm_v*i(vtop)) + ac3.cm_v + i(vtop)))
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
alter iiop acmag=0
alter iion acmag=0

* INNER COMMON-MODE PATH ALONE
* Ci, the floating virtual grounds and the pair's tail, with the CMFB held open at its sense inputs.
alter rlinkp = 1e15
alter rlinkn = 1e15
alter rholdp = 1m
alter rholdn = 1m
alter vtop acmag=1
alter vton acmag=1
ac dec 20 10 100k
let inner_v = v(outp)
let inner_vi = i(vtop)
alter vtop acmag=0
alter vton acmag=0
alter iiop acmag=1
alter iion acmag=1
ac dec 20 10 100k
let inner_t = -1/(1 - 1/(2*(ac5.inner_vi*v(outp) - ac5.inner_v*i(vtop)) + ac5.inner_v + i(vtop)))
let cm_inner_gain_db = db(inner_t[0])
let cm_inner_phase_deg = 180/pi*cph(inner_t[0])
echo "cm_inner_gain_db = $&cm_inner_gain_db"
echo "cm_inner_phase_deg = $&cm_inner_phase_deg"
alter iiop acmag=0
alter iion acmag=0
alter rlinkp = 1m
alter rlinkn = 1m
alter rholdp = 1e15
alter rholdn = 1e15
.endc
