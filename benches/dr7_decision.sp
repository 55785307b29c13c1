dr7_decision: es_cmp decision against p2d and the summer reset
* ------------------------------------------------------------------------------
* dr7_decision.sp   comparator decision time, reset order, offset, kickback
* ------------------------------------------------------------------------------

* Timing (clk 12.6 MHz, falls at half period)
.param period = 79.365n
.param half_period = {period / 2}
.param edge = 0.5n
.param clkc_delay = 1n
.param p2_delay = 1.5n
.param p2d_delay = 2n
.param ramp_cycles = 40
.param ramp_span = 1m

* Supplies and clocks (100 ohm, 0.5 ns edges)
vdd supply 0 {vdd}
vhalf half 0 {vdd / 2}
vclkc clkc_source 0 pulse(0 {vdd} {half_period + clkc_delay - edge / 2} {edge} {edge} {half_period} {period})
vp2 p2_source 0 pulse(0 {vdd} {half_period + p2_delay - edge / 2} {edge} {edge} {half_period - 1.7n} {period})
vp2d p2d 0 pulse(0 {vdd} {half_period + p2d_delay - edge / 2} {edge} {edge} {half_period - 1.7n} {period})
vclk clk 0 pulse({vdd} 0 {half_period - edge / 2} {edge} {edge} {half_period - edge} {period})
vrst rst_source 0 pwl(0 {vdd} 20n {vdd} {20n + edge} 0)

* Summer top nodes: 0.9 pF from the driven bottom plates, 30 fF parasitic,
* and a bench-only DC path (1 Gohm: floating as in the summer)
.subckt summer_side source top rdc=1g
rsource source bottom 100
csum bottom top 0.9p
cparasitic top 0 30f
rdc bottom top {rdc}
.ends

* One comparator per case: a = +1 mV, b = +10 uV, c = -10 uV, d = slow ramp.
* The ramp case drives its inputs through 200 ohm, so that kickback left on a
* floating node from earlier cycles does not read as offset.
.subckt case inp_source inn_source clkc_source p2_source rst_source supply dp dn rs inp inn rdc=1g
vmeter supply vdd_local 0
rclkc clkc_source clkc 100
rp2 p2_source p2 100
rrst rst_source rst 100
xinp inp_source inp summer_side rdc={rdc}
xinn inn_source inn summer_side rdc={rdc}
xcmp inp inn clkc p2 rst dp dn rs rsb d db bs vdd_local 0 es_cmp
* DAC gating of es_sc1: 4 gates of 1-2 um plus wire (estimate)
cdp dp 0 25f
cdn dn 0 25f
* es_sum reset switches, about 10 small gates plus wire (estimate)
crs rs 0 30f
crsb rsb 0 30f
* counter flip-flop input plus wire (estimate)
cbs bs 0 10f
.ends

vinp_a sp_a 0 {vcm + 0.5m}
vinn_a sn_a 0 {vcm - 0.5m}
vinp_b sp_b 0 {vcm + 5u}
vinn_b sn_b 0 {vcm - 5u}
vinp_c sp_c 0 {vcm - 5u}
vinn_c sn_c 0 {vcm + 5u}
vinp_d sp_d 0 pwl(0 {vcm - ramp_span / 2} {ramp_cycles * period} {vcm + ramp_span / 2})
vinn_d sn_d 0 pwl(0 {vcm + ramp_span / 2} {ramp_cycles * period} {vcm - ramp_span / 2})
xa sp_a sn_a clkc_source p2_source rst_source supply dp_a dn_a rs_a inp_a inn_a case
xb sp_b sn_b clkc_source p2_source rst_source supply dp_b dn_b rs_b inp_b inn_b case
xc sp_c sn_c clkc_source p2_source rst_source supply dp_c dn_c rs_c inp_c inn_c case
xd sp_d sn_d clkc_source p2_source rst_source supply dp_d dn_d rs_d inp_d inn_d case rdc=100

.tran 0.05n {(ramp_cycles + 1) * period}
.save v(half) v(p2d) v(xa.clkc) v(dp_a) v(dn_a) v(rs_a) v(inp_a) v(inn_a) i(v.xa.vmeter)
+ v(dp_b) v(dn_b) v(rs_b) v(dp_c) v(dn_c) v(rs_c) v(dp_d) v(dn_d) v(sp_d) v(sn_d)
+ v(xa.bs) v(clk)

.control
run
let level = v(half)[0]

* 1 mV: second decision, cycle 1
meas tran clkc_rise when v(xa.clkc)=$&level rise=2
meas tran p2d_rise when v(p2d)=$&level rise=2
meas tran dp_rise_a when v(dp_a)=$&level rise=2
let dn_peak_a = vecmax(v(dn_a))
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
let both_b = (v(dp_b) + v(dn_b) - abs(v(dp_b) - v(dn_b))) / 2
let both_c = (v(dp_c) + v(dn_c) - abs(v(dp_c) - v(dn_c))) / 2
let early_b = (v(rs_b) gt level) & (decided_b lt level)
let early_c = (v(rs_c) gt level) & (decided_c lt level)
let rs_before_valid = max(vecmax(early_b), vecmax(early_c))
let both_high = (vecmax(both_b) gt level) | (vecmax(both_c) gt level)
meas tran decided_rise_b when decided_b=$&level rise=2
meas tran decided_rise_c when decided_c=$&level rise=2
let decide_ns_10uv = (max(decided_rise_b, decided_rise_c) - clkc_rise) * 1e9
echo "rs_before_valid = $&rs_before_valid"
echo "both_high = $&both_high"
echo "decide_ns_10uv = $&decide_ns_10uv"

* Decision kept for the counter: bs after the first clk fall, d held low by rst
meas tran clk_fall when v(clk)=$&level fall=1
meas tran bs_rise_a when v(xa.bs)=$&level rise=1
meas tran bs_in_reset find v(xa.bs) at=19n
let bs_ns = (bs_rise_a - clk_fall) * 1e9
let rst_holds_d = bs_in_reset lt level
echo "bs_ns = $&bs_ns"
echo "rst_holds_d = $&rst_holds_d"

* Offset from the slow ramp: input at the first dp decision
meas tran first_dp when v(dp_d)=$&level rise=1
meas tran ramp_p find v(sp_d) at=first_dp
meas tran ramp_n find v(sn_d) at=first_dp
let offset_mv = (ramp_p - ramp_n) * 1e3
echo "offset_mv = $&offset_mv"

* Supply current, one period
let cycle_end = clkc_rise + 79.365n
meas tran supply_avg avg i(v.xa.vmeter) from=clkc_rise to=cycle_end
let current_ua = supply_avg * 1e6
echo "current_ua = $&current_ua"
.endc
.end
