dr7_decision: es_sum and es_cmp decision against p2d and the summer reset
* ------------------------------------------------------------------------------
* dr7_decision.sp   comparator decision time, reset order, offset, kickback
* ------------------------------------------------------------------------------

* Timing (clk 12.6 MHz, falls at half period), as es_clkgen gives it at tt
.param period = 79.365n
.param half_period = {period / 2}
.param edge = 0.5n
.param p1_rise = 2n
.param p1_fall = 0.3n
.param p1d_lag = 0.5n
.param clkc_fall = 0.3n
.param p2d_delay = 2n
.param ramp_cycles = 40
.param ramp_span = 6m

* Supplies and clocks (100 ohm, 0.5 ns edges)
vdd supply 0 {vdd}
vhalf half 0 {vdd / 2}
vclk clk 0 pulse(0 {vdd} {-edge / 2} {edge} {edge} {half_period - edge} {period})
vp1 p1_source 0 pulse(0 {vdd} {p1_rise - edge / 2} {edge} {edge} {half_period + p1_fall - p1_rise} {period})
vp1d p1d_source 0 pulse(0 {vdd} {p1_rise + p1d_lag - edge / 2} {edge} {edge} {half_period + p1_fall - p1_rise} {period})
vp1db p1db_source 0 pulse({vdd} 0 {p1_rise + p1d_lag - edge / 2} {edge} {edge} {half_period + p1_fall - p1_rise} {period})
vclkc clkc_source 0 pulse(0 {vdd} {half_period + p1_fall + p1d_lag - edge / 2} {edge} {edge} {half_period - p1_fall - p1d_lag + clkc_fall} {period})
vp2d p2d 0 pulse(0 {vdd} {half_period + p2d_delay - edge / 2} {edge} {edge} {half_period - 1.7n} {period})
vrst rst_source 0 pwl(0 {vdd} 20n {vdd} {20n + edge} 0)

* One summer and comparator per case, the summer's u branch driven through
* 100 ohm a side and its x1 and x2 branches on vcm, so y = u. Cases:
* a: y = +1 mV, b: +10 uV, c: -10 uV, d: slow ramp of y over ramp_span.
* The summer's top nodes float between its resets, as in the modulator, so
* charge left by the comparator's reset would read as offset in case d.
.subckt case up_source un_source vcm clkc_source p1_source p1d_source p1db_source rst_source supply
+ dp dn rs inp inn bs
vmeter supply vdd_local 0
rclkc clkc_source clkc 100
rp1 p1_source p1 100
rp1d p1d_source p1d 100
rp1db p1db_source p1db 100
rrst rst_source rst 100
rup up_source up 100
run un_source un 100
vtmode tmode 0 0
xsum up un vcm vcm vcm vcm vcm tmode p1d p1db rs rsb inp inn vdd_local 0 es_sum
xcmp inp inn clkc p1 rst dp dn rs rsb d db bs vdd_local 0 es_cmp
* DAC gating of es_sc1: 4 gates of 1-2 um plus wire (estimate)
cdp dp 0 25f
cdn dn 0 25f
* counter flip-flop input plus wire (estimate)
cbs bs 0 10f
.ends

vcmsrc vcm_s 0 {vcm}
rcm vcm_s vcm 10
ccm vcm 0 100p
vup_a up_a 0 {vcm + 0.5m}
vun_a un_a 0 {vcm - 0.5m}
vup_b up_b 0 {vcm + 5u}
vun_b un_b 0 {vcm - 5u}
vup_c up_c 0 {vcm - 5u}
vun_c un_c 0 {vcm + 5u}
vup_d up_d 0 pwl(0 {vcm - ramp_span / 4} {ramp_cycles * period} {vcm + ramp_span / 4})
vun_d un_d 0 pwl(0 {vcm + ramp_span / 4} {ramp_cycles * period} {vcm - ramp_span / 4})
xa up_a un_a vcm clkc_source p1_source p1d_source p1db_source rst_source supply dp_a dn_a rs_a inp_a inn_a bs_a case
xb up_b un_b vcm clkc_source p1_source p1d_source p1db_source rst_source supply dp_b dn_b rs_b inp_b inn_b bs_b case
xc up_c un_c vcm clkc_source p1_source p1d_source p1db_source rst_source supply dp_c dn_c rs_c inp_c inn_c bs_c case
xd up_d un_d vcm clkc_source p1_source p1d_source p1db_source rst_source supply dp_d dn_d rs_d inp_d inn_d bs_d case

.tran 0.05n {(ramp_cycles + 1) * period}
.save v(half) v(p2d) v(xa.clkc) v(dp_a) v(dn_a) v(rs_a) v(inp_a) v(inn_a) i(v.xa.vmeter)
+ v(dp_b) v(dn_b) v(rs_b) v(dp_c) v(dn_c) v(rs_c) v(dp_d) v(dn_d) v(up_d) v(un_d)
+ v(bs_a) v(clk)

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
* while the comparator is clocked; rs ends at p1, after dp and dn clear
let clocked = v(xa.clkc) gt level
let early_b = (v(rs_b) gt level) & (decided_b lt level) & clocked
let early_c = (v(rs_c) gt level) & (decided_c lt level) & clocked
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
meas tran bs_rise_a when v(bs_a)=$&level rise=1
meas tran bs_in_reset find v(bs_a) at=19n
let bs_ns = (bs_rise_a - clk_fall) * 1e9
let rst_holds_d = bs_in_reset lt level
echo "bs_ns = $&bs_ns"
echo "rst_holds_d = $&rst_holds_d"

* Offset from the slow ramp, referred to y: input at the first dp decision
meas tran first_dp when v(dp_d)=$&level rise=1
meas tran ramp_p find v(up_d) at=first_dp
meas tran ramp_n find v(un_d) at=first_dp
let offset_mv = (ramp_p - ramp_n) * 1e3
echo "offset_mv = $&offset_mv"

* Supply current, one period
let cycle_end = clkc_rise + 79.365n
meas tran supply_avg avg i(v.xa.vmeter) from=clkc_rise to=cycle_end
let current_ua = supply_avg * 1e6
echo "current_ua = $&current_ua"
.endc
.end
