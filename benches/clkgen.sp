* clkgen.sp
*-------------------------------------------------------------------------------
* clkgen.sp   clock generator timing and supply current
*-------------------------------------------------------------------------------

.param period = 79.365n
.param half   = {period/2}

*-------------------------------------------------------------------------------
* Supplies and references
*-------------------------------------------------------------------------------
* The clock generator has its own source, so iavg is its current alone,
* gate charge of every load included.
vclock   vdd_clock  0  {vdd}
vcells   vdd_cells  0  {vdd}

vcm_src   vcm_src   0  {vcm}
rcm       vcm_src   vcm    10
ccm       vcm       0      100p
vrp_src   vrefp_src 0  {vcm+vref/2}
rrp       vrefp_src vrefp  10
crp       vrefp     0      100p
vrn_src   vrefn_src 0  {vcm-vref/2}
rrn       vrefn_src vrefn  10
crn       vrefn     0      100p
* vcmi from es_bias in the modulator (about 0.55 V at tt)
vcmi_src  vcmi_src  0  0.55
rcmi      vcmi_src  vcmi   10
ccmi      vcmi      0      100p

*-------------------------------------------------------------------------------
* Stimuli: clk, rst_n and the comparator outputs through 100 ohm, 0.5 ns edges
*-------------------------------------------------------------------------------
vclk     clk_src    0  pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {period})
rclk     clk_src    clk    100
vrstn    rstn_src   0  pwl(0 0 40n 0 40.5n {vdd})
rrstn    rstn_src   rst_n  100
vtmode   tmode_src  0  0
rtmode   tmode_src  tmode  100

* dp and dn alternate, valid 3 ns after clk falls until clkc falls
vdp      dp_src     0  pulse(0 {vdd} {half+3n} 0.5n 0.5n {half+0.5n} {2*period})
rdp      dp_src     dp     100
vdn      dn_src     0  pulse(0 {vdd} {period+half+3n} 0.5n 0.5n {half+0.5n} {2*period})
rdn      dn_src     dn     100
vrs      rs_src     0  pulse(0 {vdd} {half+4n} 0.5n 0.5n {half-5n} {period})
rrs      rs_src     rs     100
vrsb     rsb_src    0  pulse({vdd} 0 {half+4n} 0.5n 0.5n {half-5n} {period})
rrsb     rsb_src    rsb    100

*-------------------------------------------------------------------------------
* Clock generator and its loads
*-------------------------------------------------------------------------------
xclock clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db clkc rst vdd_clock 0 es_clkgen

xsc1 vcm vcm vcm vcmi vrefp vrefn tmode rst p1 p1b p1d p1db p2 p2b p2d p2db dp dn
+    sum1p sum1n x1p x1n vdd_cells 0 es_sc1
xsc2 x1p x1n vcm vcmi rst p1 p1b p1d p1db p2 p2b p2d p2db
+    sum2p sum2n x2p x2n vdd_cells 0 es_sc2
xsum vcm vcm x1p x1n x2p x2n vcm tmode p1d p1db rs rsb sp sn vdd_cells 0 es_sum

* OTA outputs and summing nodes held by resistors (no OTA in this bench)
rx1p x1p vcm 1k
rx1n x1n vcm 1k
rx2p x2p vcm 1k
rx2n x2n vcm 1k
rs1p sum1p vcmi 10k
rs1n sum1n vcmi 10k
rs2p sum2p vcmi 10k
rs2n sum2n vcmi 10k

* Estimates for the cells outside this bench: the SC common-mode feedback
* of both OTAs (8-13 fF a phase in es_ota1 + es_ota2) and the phase wiring
* across the modulator on p1, p1b, p2, p2b; the StrongARM clock on clkc
* (16 fF); its rs gate on p2 and its latch reset on rst
cota1  p1   0  100f
cota2  p1b  0  100f
cota3  p2   0  105f
cota4  p2b  0  100f
ccmp1  clkc 0  40f
ccmp2  rst  0  10f
* comparator inputs on the summer's top nodes
csp    sp   0  20f
csn    sn   0  20f

.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2d) v(clkc)
+     i(vclock) i(vcells) v(vdd_clock)

.control
tran 0.5n 560n
let vhalf = v(vdd_clock)[0]/2
let t0 = 4*79.365e-9
let tq = t0 + 79.365e-9/4
let th = t0 + 79.365e-9/2
let t3 = t0 + 3*79.365e-9/4
meas tran t_p1_rise  when v(p1)=vhalf   rise=1 td=$&t0
meas tran t_p1d_rise when v(p1d)=vhalf  rise=1 td=$&t0
meas tran t_p1_fall  when v(p1)=vhalf   fall=1 td=$&tq
meas tran t_p1d_fall when v(p1d)=vhalf  fall=1 td=$&tq
meas tran t_clk_fall  when v(clk)=vhalf   fall=1 td=$&tq
meas tran t_clkc_rise when v(clkc)=vhalf rise=1 td=$&tq
meas tran t_p2_rise  when v(p2)=vhalf   rise=1 td=$&tq
meas tran t_p2d_rise when v(p2d)=vhalf  rise=1 td=$&tq
meas tran t_p2_fall  when v(p2)=vhalf   fall=1 td=$&t3
meas tran t_p2d_fall when v(p2d)=vhalf  fall=1 td=$&t3
meas tran t_clkc_fall when v(clkc)=vhalf fall=1 td=$&th
meas tran t_p1_next  when v(p1)=vhalf   rise=1 td=$&t3
meas tran t_p1d_next when v(p1d)=vhalf  rise=1 td=$&t3
meas tran t_p1_skew  when v(p1b)=vhalf  fall=1 td=$&t0
meas tran t_p1d_skew when v(p1db)=vhalf rise=1 td=$&tq
meas tran i_clock avg i(vclock) from=238.095n to=555.56n
meas tran i_cells avg i(vcells) from=238.095n to=555.56n

let gap_p1_p2_ns = (t_p2_rise - t_p1_fall)*1e9
let gap_p2_p1_ns = (t_p1_next - t_p2_fall)*1e9
let gap_min_ns = gap_p1_p2_ns
if gap_p2_p1_ns < gap_min_ns
  let gap_min_ns = gap_p2_p1_ns
end
let gap_delayed_ns = (t_p2_rise - t_p1d_fall)*1e9
if (t_p1_next - t_p2d_fall)*1e9 < gap_delayed_ns
  let gap_delayed_ns = (t_p1_next - t_p2d_fall)*1e9
end
let p1_width_ns = (t_p1_fall - t_p1_rise)*1e9
let p2_width_ns = (t_p2_fall - t_p2_rise)*1e9
let p1d_lag_ns = (t_p1d_fall - t_p1_fall)*1e9
let p2d_lag_ns = (t_p2d_fall - t_p2_fall)*1e9
let p1d_rise_lag_ns = (t_p1d_rise - t_p1_rise)*1e9
let p2d_rise_lag_ns = (t_p2d_rise - t_p2_rise)*1e9
let clkc_rise_ns = (t_clkc_rise - t_clk_fall)*1e9
let clkc_fall_ns = (t_clkc_fall - t_p2d_rise)*1e9
let strobe_to_p1d_ns = (t_p1d_fall - t_clkc_rise)*1e9
let clkc_high_ns = (t_clkc_fall - t_clkc_rise)*1e9
let p1_skew_ns = (t_p1_skew - t_p1_rise)*1e9
let p1d_skew_ns = (t_p1d_skew - t_p1d_fall)*1e9
let iavg_ua = -i_clock*1e6
let iswitch_ua = -i_cells*1e6
print gap_min_ns gap_p1_p2_ns gap_p2_p1_ns gap_delayed_ns
print p1_width_ns p2_width_ns
print p1d_lag_ns p2d_lag_ns p1d_rise_lag_ns p2d_rise_lag_ns
print clkc_rise_ns clkc_fall_ns clkc_high_ns strobe_to_p1d_ns
print p1_skew_ns p1d_skew_ns
print iavg_ua iswitch_ua
.endc

.end
