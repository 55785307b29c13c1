dr7_decision: es_sum and es_cmp decision against p2d and the summer reset
* ------------------------------------------------------------------------------
* dr7_decision.sp   comparator decision time, reset order, offset, kickback
* ------------------------------------------------------------------------------

* Clock
.param period = 79.365n
.param half_period = {period / 2}
.param edge = 0.5n
.param ramp_cycles = 40
.param ramp_span = 6m

* Supplies, clk and rst_n (100 ohm, 0.5 ns edges)
vdd supply 0 {vdd}
vhalf half 0 {vdd / 2}
vclk clk_source 0 pulse(0 {vdd} {-edge / 2} {edge} {edge} {half_period - edge} {period})
rclk clk_source clk 100
* rst_n low for three cycles, so that rst resets the summer in their p2
vrstn rstn_source 0 pwl(0 0 {3.25 * period} 0 {3.25 * period + edge} {vdd})
rrstn rstn_source rst_n 100

* Phases from es_clkgen itself, so that they move with the corner. The
* integrators' gate loads on its phases are estimates, as in the modulator.
xclock clk rst_n p1_source p1b p1d_source p1db_source p2 p2b p2d p2db clkc_source rst_source supply 0 es_clkgen
cload_p1 p1_source 0 100f
cload_p1b p1b 0 100f
cload_p2 p2 0 130f
cload_p2b p2b 0 100f
cload_p1d p1d_source 0 60f
cload_p1db p1db_source 0 60f
cload_p2d p2d 0 60f
cload_p2db p2db 0 60f

* One summer and comparator per case, the summer's u branch driven through
* 100 ohm a side and its x1 and x2 branches on vcm, so y = u. Cases:
* a: y = +6.25 mV (1 mV at the comparator: 3/18 of y, less 4% of parasitics),
* b: y = +10 uV, c: -10 uV, d: slow ramp of y over ramp_span.
* The summer's top nodes float between its resets, as in the modulator, so
* charge left by the comparator's reset would read as offset in case d.
.subckt case up_source un_source vcm clkc_source p2_source p1d_source p1db_source rst_source supply
+ dp dn rs inp inn bs
vmeter supply vdd_local 0
* phase wiring to this case
rclkc clkc_source clkc 1
rp2 p2_source p2 1
rp1d p1d_source p1d 1
rp1db p1db_source p1db 1
rrst rst_source rst 1
rup up_source up 100
run un_source un 100
vtmode tmode 0 0
xsum up un vcm vcm vcm vcm vcm tmode p1d p1db rs rsb inp inn vdd_local 0 es_sum
xcmp inp inn clkc p2 rst dp dn rs rsb d db bs vdd_local 0 es_cmp
* DAC gating of es_sc1: 4 gates of 1-2 um plus wire (estimate)
cdp dp 0 25f
cdn dn 0 25f
* counter flip-flop input plus wire (estimate)
cbs bs 0 10f
.ends

vcmsrc vcm_s 0 {vcm}
rcm vcm_s vcm 10
ccm vcm 0 100p
vup_a up_a 0 {vcm + 3.125m}
vun_a un_a 0 {vcm - 3.125m}
vup_b up_b 0 {vcm + 5u}
vun_b un_b 0 {vcm - 5u}
vup_c up_c 0 {vcm - 5u}
vun_c un_c 0 {vcm + 5u}
vup_d up_d 0 pwl(0 {vcm - ramp_span / 4} {ramp_cycles * period} {vcm + ramp_span / 4})
vun_d un_d 0 pwl(0 {vcm + ramp_span / 4} {ramp_cycles * period} {vcm - ramp_span / 4})
xa up_a un_a vcm clkc_source p2 p1d_source p1db_source rst_source supply dp_a dn_a rs_a inp_a inn_a bs_a case
xb up_b un_b vcm clkc_source p2 p1d_source p1db_source rst_source supply dp_b dn_b rs_b inp_b inn_b bs_b case
xc up_c un_c vcm clkc_source p2 p1d_source p1db_source rst_source supply dp_c dn_c rs_c inp_c inn_c bs_c case
xd up_d un_d vcm clkc_source p2 p1d_source p1db_source rst_source supply dp_d dn_d rs_d inp_d inn_d bs_d case

* The error control sets each step, with chgtol under a latch node's charge,
* and the ceiling is the modulator decks' 10 ns. Without one ngspice caps the
* step at tstep (0.05 ns): four times the CPU time, the same flags and the
* decision margin within 0.02 ns at tt
.tran 0.05n {(ramp_cycles + 1) * period} 0 10n
.save v(half) v(p2) v(p2d) v(p1d_source) v(xa.clkc) v(dp_a) v(dn_a) v(rs_a) v(inp_a) v(inn_a) i(v.xa.vmeter)
+ v(dp_b) v(dn_b) v(rs_b) v(dp_c) v(dn_c) v(rs_c) v(dp_d) v(rs_d) v(up_d) v(un_d)
+ v(bs_d) v(clk)

.control
run
let level = v(half)[0]

* Cycles 0 to 2 are held in reset, so every figure comes from cycle 4 on
* (td = 4.5 periods).

* 1 mV at the comparator: cycle 4
meas tran clkc_rise when v(xa.clkc)=$&level rise=1 td=357n
meas tran p2d_rise when v(p2d)=$&level rise=1 td=357n
meas tran dp_rise_a when v(dp_a)=$&level rise=1 td=357n
meas tran dn_peak_a max v(dn_a) from=357n
if dn_peak_a < level
  let decide_ns_1mv = (dp_rise_a - clkc_rise) * 1e9
  let p2d_margin_ns = (p2d_rise - dp_rise_a) * 1e9
  echo "decide_ns_1mv = $&decide_ns_1mv"
  echo "p2d_margin_ns = $&p2d_margin_ns"
else
  echo "1 mV case decided the wrong way"
end

* Kickback on the input node during the decision
let before = clkc_rise - 0.5n
meas tran inp_before find v(inp_a) at=before
meas tran inn_before find v(inn_a) at=before
let window_end = clkc_rise + 10n
meas tran inp_low min v(inp_a) from=before to=window_end
meas tran inp_high max v(inp_a) from=before to=window_end
let kick_mv = max(abs(inp_low - inp_before), abs(inp_high - inp_before)) * 1e3
let differential = v(inp_a) - v(inn_a)
let differential_before = inp_before - inn_before
meas tran diff_low min differential from=before to=window_end
meas tran diff_high max differential from=before to=window_end
let kick_diff_mv = max(abs(diff_low - differential_before), abs(diff_high - differential_before)) * 1e3
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"

* 10 uV cases: no DAC gate or summer reset while undecided
let decided_b = (v(dp_b) + v(dn_b) + abs(v(dp_b) - v(dn_b))) / 2
let decided_c = (v(dp_c) + v(dn_c) + abs(v(dp_c) - v(dn_c))) / 2
let both_b = (time gt 357n) * (v(dp_b) + v(dn_b) - abs(v(dp_b) - v(dn_b))) / 2
let both_c = (time gt 357n) * (v(dp_c) + v(dn_c) - abs(v(dp_c) - v(dn_c))) / 2
* dp and dn are held from the decision until the next strobe, so an
* undecided comparator with rs high is an early reset at any time
let after = time gt 357n
let early_b = (v(rs_b) gt level) & (decided_b lt level) & after
let early_c = (v(rs_c) gt level) & (decided_c lt level) & after
let rs_before_valid = max(vecmax(early_b), vecmax(early_c))
let both_high = (vecmax(both_b) gt level) | (vecmax(both_c) gt level)
meas tran decided_rise_b when decided_b=$&level rise=1 td=357n
meas tran decided_rise_c when decided_c=$&level rise=1 td=357n
let decide_ns_10uv = (max(decided_rise_b, decided_rise_c) - clkc_rise) * 1e9
echo "rs_before_valid = $&rs_before_valid"
echo "both_high = $&both_high"
echo "decide_ns_10uv = $&decide_ns_10uv"

* Summer reset during p1d (DR20): one flag for each case that shows it
let p1d_high = v(p1d_source) gt level
let overlap_a = vecmax((v(rs_a) gt level) & p1d_high)
let overlap_b = vecmax((v(rs_b) gt level) & p1d_high)
let overlap_c = vecmax((v(rs_c) gt level) & p1d_high)
let overlap_d = vecmax((v(rs_d) gt level) & p1d_high)
let rs_in_p1d = overlap_a + overlap_b + overlap_c + overlap_d
echo "rs_in_p1d = $&rs_in_p1d"

* Strobe inside p1 (DR12): p1d falls after the 10 uV decision
meas tran p1d_fall when v(p1d_source)=$&level fall=1 td=357n
let p1d_after_decision_ns = (p1d_fall - max(decided_rise_b, decided_rise_c)) * 1e9
echo "p1d_after_decision_ns = $&p1d_after_decision_ns"

* DAC gate release: dp falls once p2 has fallen (the held decision is
* cleared while p2 and clkc are low), so the DAC switch opens after the
* top-plate switch, by dp or by p2d, whichever falls first
meas tran p2_fall when v(p2)=$&level fall=1 td=357n
meas tran p2d_fall when v(p2d)=$&level fall=1 td=357n
meas tran dp_fall_a when v(dp_a)=$&level fall=1 td=357n
let dp_fall_after_p2_ns = (dp_fall_a - p2_fall) * 1e9
let dp_fall_after_p2d_ns = (dp_fall_a - p2d_fall) * 1e9
echo "dp_fall_after_p2_ns = $&dp_fall_after_p2_ns"
echo "dp_fall_after_p2d_ns = $&dp_fall_after_p2d_ns"

* Offset from the slow ramp, referred to y: input at the first dp decision
meas tran first_dp when v(dp_d)=$&level rise=1 td=357n
meas tran ramp_p find v(up_d) at=first_dp
meas tran ramp_n find v(un_d) at=first_dp
let offset_mv = (ramp_p - ramp_n) * 1e3
echo "offset_mv = $&offset_mv"

* Decision kept for the counter: bs rises in the cycle where the ramp's
* first dp decision lands, measured from that cycle's clk fall
meas tran bs_rise_d when v(bs_d)=$&level rise=1 td=357n
let before_dp = first_dp - 5n
meas tran clk_fall_d when v(clk)=$&level fall=1 td=$&before_dp
let bs_ns = (bs_rise_d - clk_fall_d) * 1e9
echo "bs_ns = $&bs_ns"

* Supply current, one period
let cycle_end = clkc_rise + 79.365n
meas tran supply_avg avg i(v.xa.vmeter) from=clkc_rise to=cycle_end
let current_ua = supply_avg * 1e6
echo "current_ua = $&current_ua"
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
