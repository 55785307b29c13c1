int1_ac
* ------------------------------------------------------------------------------
* int1_ac.sp   OTA1 gain inside the drawn first integrator
* ------------------------------------------------------------------------------
* es_int1 held in p2 (its integrating phase): Cs1 top plates on the summing
* nodes, bottom plates on the references (dp high), Cf1 from the summing nodes
* to x1.  The summing nodes are driven from the bench and x1 is servoed at DC
* to rest and to +-0.35 V differential; gain is x1 over the summing nodes at
* 1 Hz, where Cf1 no longer loads the output.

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
* Bias and device under test
* ------------------------------------------------------------------------------
xbias    vdd vss ib1 ib2 vcmi es_bias
vib      ib_int   ib1      0
rib2     vdd      ib2      10k
xint     inp inn vcm vcmi vrefp vrefn tmode rst ib_int p1 p1b p1d p1db p2 p2b p2d p2db
+        dp dn x1p x1n vdd vss es_int1

* modulator input at vcm (its switches are open in p2), test mode and reset off
vinp     inp_s    0        {vcm}
rinp     inp_s    inp      100
vinn     inn_s    0        {vcm}
rinn     inn_s    inn      100
vtm      tmode_s  0        0
rtm      tmode_s  tmode    100
vrst     rst_s    0        0
rrst     rst_s    rst      100

* integrating phase held: p2, p2d high, p1, p1d low; decision dp
vp1      p1_s     0        0
rp1      p1_s     p1       100
vp1b     p1b_s    0        {vdd}
rp1b     p1b_s    p1b      100
vp1d     p1d_s    0        0
rp1d     p1d_s    p1d      100
vp1db    p1db_s   0        {vdd}
rp1db    p1db_s   p1db     100
vp2      p2_s     0        {vdd}
rp2      p2_s     p2       100
vp2b     p2b_s    0        0
rp2b     p2b_s    p2b      100
vp2d     p2d_s    0        {vdd}
rp2d     p2d_s    p2d      100
vp2db    p2db_s   0        0
rp2db    p2db_s   p2db     100
vdp      dp_s     0        {vdd}
rdp      dp_s     dp       100
vdn      dn_s     0        0
rdn      dn_s     dn       100

* ------------------------------------------------------------------------------
* Summing nodes driven on vcmi, with a DC-only output servo
* ------------------------------------------------------------------------------
* The OTA's inp is the summing node sump.  The servo sets the DC difference of
* the summing nodes so that x1p - x1n = vtarget; its 1e9 ohm, 1 F filter
* leaves no trace above 1 mHz, so the AC run is open loop.
esp      sp_s     vcmi     servo    0        0.5
esn      sn_s     vcmi     servo    0       -0.5
vacp     sp_a     sp_s     dc 0     ac 0.5
vacn     sn_a     sn_s     dc 0     ac -0.5
rsp      sp_a     xint.sump 100
rsn      sn_a     xint.sumn 100
vtarget  target   0        0
bservo   servo_d  0        v = 1e3*(v(target) - v(x1p) + v(x1n))
rservo   servo_d  servo    1e9
cservo   servo    0        1

* next stage on x1: es_sum's x1 branch (11 units of 50 fF) and Cs2 (4 x 100 fF)
cnxp     x1p      vss      0.95p
cnxn     x1n      vss      0.95p

* ------------------------------------------------------------------------------
* DC path for the CMFB sense node (bench only), as in ota1_ac
* ------------------------------------------------------------------------------
bdccm    cm_dc    0        v = (v(x1p) + v(x1n))/2 - v(vcm) + v(xint.xota.vbcm)
rdccm    xint.xota.vcms cm_dc 3.9e5

.save v(x1p) v(x1n) v(vcm) v(vdd) v(xint.sump) v(xint.sumn) v(xint.xota.tail) i(vib) i(vdd)

.control
* at rest
alter vtarget dc = 0
op
let iref = 1e6 * i(vib)
let idd = -1e6 * i(vdd)
let cm = 1e3 * ((v(x1p) + v(x1n))/2 - v(vcm))
let offset = 1e3 * (v(xint.sump) - v(xint.sumn))
let vsd = v(vdd) - v(xint.xota.tail)
set iref_ua = $&iref
set idd_ua = $&idd
set outcm_mv = $&cm
set offset_mv = $&offset
set vsd_rest = $&vsd
ac lin 1 1 1
let gain = db((v(x1p) - v(x1n)) / (v(xint.sump) - v(xint.sumn)))
set gain_rest_db = $&gain

* +0.35 V differential out
alter vtarget dc = 0.35
op
let vsd = v(vdd) - v(xint.xota.tail)
let out = v(x1p) - v(x1n)
set vsd_pos = $&vsd
set out_pos = $&out
ac lin 1 1 1
let gain = db((v(x1p) - v(x1n)) / (v(xint.sump) - v(xint.sumn)))
set gain_pos_db = $&gain

* -0.35 V differential out
alter vtarget dc = -0.35
op
let vsd = v(vdd) - v(xint.xota.tail)
let out = v(x1p) - v(x1n)
set vsd_neg = $&vsd
set out_neg = $&out
ac lin 1 1 1
let gain = db((v(x1p) - v(x1n)) / (v(xint.sump) - v(xint.sumn)))
set gain_neg_db = $&gain

* operating point checks (output common mode, swing reached, tail out of
* triode), then the figures
echo "iref_ua = $iref_ua"
echo "idd_ua = $idd_ua"
echo "outcm_mv = $outcm_mv"
let tail_vsd = min($vsd_rest, min($vsd_pos, $vsd_neg))
let swing_error = max(abs($out_pos - 0.35), abs($out_neg + 0.35))
if abs($outcm_mv) < 10 & swing_error < 0.01 & tail_vsd > 0.1
  let gain_db = min($gain_rest_db, min($gain_pos_db, $gain_neg_db))
  echo "gain_db = $&gain_db"
  echo "gain_rest_db = $gain_rest_db"
  echo "gain_pos_db = $gain_pos_db"
  echo "gain_neg_db = $gain_neg_db"
  echo "tail_vsd = $&tail_vsd"
  echo "offset_mv = $offset_mv"
else
  echo "operating point check failed: no figures"
end
.endc
.end
