ota1_loop
* ------------------------------------------------------------------------------
* ota1_loop.sp   OTA1 loop gain and phase margin, both phases
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vss      vss      0        0
vcms     vcm_s    0        {vcm}
rcm      vcm_s    vcm      10
ccm      vcm      0        100p
vrefps   vrefp_s  0        {vcm+vref/2}
rrefp    vrefp_s  vrefp    10
crefp    vrefp    0        100p
vrefns   vrefn_s  0        {vcm-vref/2}
rrefn    vrefn_s  vrefn    10
crefn    vrefn    0        100p

* ------------------------------------------------------------------------------
* Bias: ib1 feeds the integrating-phase copy, ib2 the sampling-phase copy
* ------------------------------------------------------------------------------
xbias    vdd vss ib1 ib2 vcmi es_bias
viba     iba      ib1      0
vibb     ibb      ib2      0

* ------------------------------------------------------------------------------
* Copy a: integrating phase, p2 high
* ------------------------------------------------------------------------------
vp1a     p1a_s    0        0
rp1a     p1a_s    p1a      100
vp1ba    p1ba_s   0        {vdd}
rp1ba    p1ba_s   p1ba     100
vp2a     p2a_s    0        {vdd}
rp2a     p2a_s    p2a      100
vp2ba    p2ba_s   0        0
rp2ba    p2ba_s   p2ba     100
xa       sumap suman oap oan vcm iba p1a p1ba p2a p2ba vdd_a vss es_ota1
* the copy's own supply current: its tail is drawn, so no device can be probed
vsupa    vdd      vdd_a    0
* loop-breaking probes at the outputs
vpap     oap_l    oap     dc 0 ac 0
vpan     oan_l    oan     dc 0 ac 0
iiap     0        oap_l   dc 0 ac 0
iian     0        oan_l   dc 0 ac 0
* common-mode probe: series injection in the CMFB resistor (Norton form)
icva     xa.vcms  xa.vcmfb dc 0 ac 0
icia     0        xa.vcms  dc 0 ac 0
* feedback capacitors
xcfap    sumap   oan_l   sky130_fd_pr__cap_mim_m3_1 W=54.1 L=54.1 MF=1
xcfan    suman   oap_l   sky130_fd_pr__cap_mim_m3_1 W=54.1 L=54.1 MF=1
* summing-node parasitic estimate
csap     sumap   0        0.2p
csan     suman   0        0.2p
* sampling capacitors on the summing nodes, bottom plates on vrefp, vrefn
xcsap    sumap   vrefp    sky130_fd_pr__cap_mim_m3_1 W=31.15 L=31.15 MF=1
xcsan    suman   vrefn    sky130_fd_pr__cap_mim_m3_1 W=31.15 L=31.15 MF=1
* wiring estimate
cwap     oap_l    0        0.1p
cwan     oan_l    0        0.1p
* DC paths (bench only): summing nodes R C = 1 s, Cf through its charge at
* rest (vcm - vcmi); CMFB node at the refresh capacitors' own strength
rdcsap   sumap   vcmi     5.1e11
rdcsan   suman   vcmi     5.1e11
bdcfap   cfap_dc  0        v = v(oan_l) - v(vcm) + v(vcmi)
bdcfan   cfan_dc  0        v = v(oap_l) - v(vcm) + v(vcmi)
rdcfap   sumap   cfap_dc  1.7e11
rdcfan   suman   cfan_dc  1.7e11
bdccma   cma_dc   0        v = (v(oap) + v(oan))/2 - v(vcm) + v(xa.vbcm)
rdccma   xa.vcms  cma_dc   3.9e5

* ------------------------------------------------------------------------------
* Copy b: sampling phase, p1 high
* ------------------------------------------------------------------------------
vp1b     p1b_s    0        {vdd}
rp1b     p1b_s    p1b      100
vp1bb    p1bb_s   0        0
rp1bb    p1bb_s   p1bb     100
vp2b     p2b_s    0        0
rp2b     p2b_s    p2b      100
vp2bb    p2bb_s   0        {vdd}
rp2bb    p2bb_s   p2bb     100
xb       sumbp sumbn obp obn vcm ibb p1b p1bb p2b p2bb vdd_b vss es_ota1
vsupb    vdd      vdd_b    0
* loop-breaking probes at the outputs
vpbp     obp_l    obp     dc 0 ac 0
vpbn     obn_l    obn     dc 0 ac 0
iibp     0        obp_l   dc 0 ac 0
iibn     0        obn_l   dc 0 ac 0
* common-mode probe: series injection in the CMFB resistor (Norton form)
icvb     xb.vcms  xb.vcmfb dc 0 ac 0
icib     0        xb.vcms  dc 0 ac 0
* feedback capacitors
xcfbp    sumbp   obn_l   sky130_fd_pr__cap_mim_m3_1 W=54.1 L=54.1 MF=1
xcfbn    sumbn   obp_l   sky130_fd_pr__cap_mim_m3_1 W=54.1 L=54.1 MF=1
* summing-node parasitic estimate
csbp     sumbp   0        0.2p
csbn     sumbn   0        0.2p
* second integrator's sampling capacitor, bottom plate to vcm in the AC sense
xc2bp    obp_l    vcm      sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xc2bn    obn_l    vcm      sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
* summer: x1 branch (11 x 50 fF) onto the floating top node, whose u and x2
* branches (3 and 4 units) sit on low-impedance nodes; comparator 10 fF
xsxbp    obp_l    topbp   sky130_fd_pr__cap_mim_m3_1 W=16.43 L=16.43 MF=1
xsxbn    obn_l    topbn   sky130_fd_pr__cap_mim_m3_1 W=16.43 L=16.43 MF=1
xsubp    topbp   vcm      sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 MF=1
xsubn    topbn   vcm      sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 MF=1
xsybp    topbp   vcm      sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xsybn    topbn   vcm      sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
ctbp     topbp   0        10f
ctbn     topbn   0        10f
rdctbp   topbp   vcm      1e12
rdctbn   topbn   vcm      1e12
* wiring estimate
cwbp     obp_l    0        0.1p
cwbn     obn_l    0        0.1p
* DC paths (bench only): summing nodes R C = 1 s, Cf through its charge at
* rest (vcm - vcmi); CMFB node at the refresh capacitors' own strength
rdcsbp   sumbp   vcmi     5.1e11
rdcsbn   sumbn   vcmi     5.1e11
bdcfbp   cfbp_dc  0        v = v(obn_l) - v(vcm) + v(vcmi)
bdcfbn   cfbn_dc  0        v = v(obp_l) - v(vcm) + v(vcmi)
rdcfbp   sumbp   cfbp_dc  1.7e11
rdcfbn   sumbn   cfbn_dc  1.7e11
bdccmb   cmb_dc   0        v = (v(obp) + v(obn))/2 - v(vcm) + v(xb.vbcm)
rdccmb   xb.vcms  cmb_dc   3.9e5

* ------------------------------------------------------------------------------
* Replica of the CMFB series resistor: its value sets the Norton injection
* ------------------------------------------------------------------------------
xrrep    rrep     0        vss      sky130_fd_pr__res_high_po_1p41 L=2
vrrep    rrep     0        0.1

.control
op
let r = -0.1 / i(vrrep)
set rcm = $&r
let ia = 1e6 * i(viba)
let ta = 1e6 * i(vsupa)
let ca = 1e3 * ((v(oap) + v(oan))/2 - v(vcm))
set iref_a = $&ia
set supply_a = $&ta
set outcm_a = $&ca
let ib = 1e6 * i(vibb)
let tb = 1e6 * i(vsupb)
let cb = 1e3 * ((v(obp) + v(obn))/2 - v(vcm))
set iref_b = $&ib
set supply_b = $&tb
set outcm_b = $&cb

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), from a voltage and a current
* injection at the same break; differential and common-mode pairs per copy

* copy a, differential
alter @vpap[acmag] = 0.5
alter @vpan[acmag] = 0.5
alter @vpan[acphase] = 180
ac dec 20 1k 2g
let tv = -(v(oap) - v(oan)) / (v(oap_l) - v(oan_l))
set tvplot = $curplot
alter @vpap[acmag] = 0
alter @vpan[acmag] = 0
alter @iiap[acmag] = 0.5
alter @iian[acmag] = 0.5
alter @iian[acphase] = 180
ac dec 20 1k 2g
let idrv = i(vpan) - i(vpap)
let ti = -idrv / (idrv + 1)
let tv = {$tvplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_dm_p2 when tdb = 0
meas ac ph_dm_p2 find tph when tdb = 0
let pm = 180 + ph_dm_p2
set pm_dm_p2 = $&pm
let f = fc_dm_p2 / 1e6
set fc_dm_p2 = $&f
alter @iiap[acmag] = 0
alter @iian[acmag] = 0
* copy a, common mode
let g = 1 / $rcm
alter @icva[acmag] = $&g
ac dec 20 1k 2g
let tv = -v(xa.vcms) / (v(xa.vcms) + 1)
set tvplot = $curplot
alter @icva[acmag] = 0
alter @icia[acmag] = 1
ac dec 20 1k 2g
let iload = (v(xa.vcms) - v(xa.vcmfb)) / $rcm
let ti = -(iload - 1) / iload
let tv = {$tvplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_cm_p2 when tdb = 0
meas ac ph_cm_p2 find tph when tdb = 0
let pm = 180 + ph_cm_p2
set pm_cm_p2 = $&pm
let f = fc_cm_p2 / 1e6
set fc_cm_p2 = $&f
alter @icia[acmag] = 0

* copy b, differential
alter @vpbp[acmag] = 0.5
alter @vpbn[acmag] = 0.5
alter @vpbn[acphase] = 180
ac dec 20 1k 2g
let tv = -(v(obp) - v(obn)) / (v(obp_l) - v(obn_l))
set tvplot = $curplot
alter @vpbp[acmag] = 0
alter @vpbn[acmag] = 0
alter @iibp[acmag] = 0.5
alter @iibn[acmag] = 0.5
alter @iibn[acphase] = 180
ac dec 20 1k 2g
let idrv = i(vpbn) - i(vpbp)
let ti = -idrv / (idrv + 1)
let tv = {$tvplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_dm_p1 when tdb = 0
meas ac ph_dm_p1 find tph when tdb = 0
let pm = 180 + ph_dm_p1
set pm_dm_p1 = $&pm
let f = fc_dm_p1 / 1e6
set fc_dm_p1 = $&f
alter @iibp[acmag] = 0
alter @iibn[acmag] = 0
* copy b, common mode
let g = 1 / $rcm
alter @icvb[acmag] = $&g
ac dec 20 1k 2g
let tv = -v(xb.vcms) / (v(xb.vcms) + 1)
set tvplot = $curplot
alter @icvb[acmag] = 0
alter @icib[acmag] = 1
ac dec 20 1k 2g
let iload = (v(xb.vcms) - v(xb.vcmfb)) / $rcm
let ti = -(iload - 1) / iload
let tv = {$tvplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_cm_p1 when tdb = 0
meas ac ph_cm_p1 find tph when tdb = 0
let pm = 180 + ph_cm_p1
set pm_cm_p1 = $&pm
let f = fc_cm_p1 / 1e6
set fc_cm_p1 = $&f
alter @icib[acmag] = 0

* operating point checks, then the figures
echo "supply_a_ua = $supply_a"
echo "outcm_a_mv = $outcm_a"
echo "supply_b_ua = $supply_b"
echo "outcm_b_mv = $outcm_b"
* supply current of OTA1 in units of its reference (tail 18, output branches
* 2 x 11, bias branches): 44.4 from the schematic at tt
let supply_error = max(abs($supply_a / (44.4 * $iref_a) - 1), abs($supply_b / (44.4 * $iref_b) - 1))
let cm_error = max(abs($outcm_a), abs($outcm_b))
if cm_error < 10 & supply_error < 0.1
  let pm_dm_deg = min($pm_dm_p1, $pm_dm_p2)
  let pm_cm_deg = min($pm_cm_p1, $pm_cm_p2)
  echo "pm_dm_deg = $&pm_dm_deg"
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "pm_dm_p1_deg = $pm_dm_p1"
  echo "pm_dm_p2_deg = $pm_dm_p2"
  echo "pm_cm_p1_deg = $pm_cm_p1"
  echo "pm_cm_p2_deg = $pm_cm_p2"
  echo "fc_dm_p1_mhz = $fc_dm_p1"
  echo "fc_dm_p2_mhz = $fc_dm_p2"
  echo "fc_cm_p1_mhz = $fc_cm_p1"
  echo "fc_cm_p2_mhz = $fc_cm_p2"
else
  echo "operating point check failed: no figures"
end
.endc
.end
