* -----------------------------------------------------------------------------
* scan_stimulus.spice   es_count's scan: a window loaded after reset, the count
*                       shifted out after it
* -----------------------------------------------------------------------------
* The including deck sets rst_cycles, load_bits, window_bits, last_edge and
* scan_bits, and period, edge and vdd (benches/mod_stimulus.spice's clock).
* Edge n is the n-th rising clock edge after rst_n rises, at
* (rst_cycles + n) * period.
*
* load_bits > 0: scan_en is high from the start through edge load_bits, so
* edges 1 to load_bits shift scan_in into the count register (cleared by
* reset). scan_in is high at edge load_bits - window_bits only, so the
* register then holds 2^window_bits, and scan_en's fall loads it as the
* window at edge load_bits + 1: es_count counts bs at the next 2^window_bits
* edges. The leading zeros only put off the window, while the loop runs.
* load_bits = 0: scan_en and scan_in stay low after reset and es_count counts
* its default window from edge 1.
*
* last_edge is the last counted edge; the count is shifted out MSB first at
* the scan_bits edges after it, while zeros shift in. Every scan edge is moved
* 3 ns after clk falls, in the half period in which bs changes, clear of
* es_count's rising edges.

.param v_load = 'vdd * min(load_bits, 1)'
.param t_load = '(rst_cycles + load_bits + 0.5) * period + 3n'
.param t_scan = '(rst_cycles + last_edge + 0.5) * period + 3n'
vscan  scan_s  0 pwl(0 {v_load} {t_load} {v_load} {t_load + edge} 0
+                    {t_scan} 0 {t_scan + edge} {vdd}
+                    {t_scan + scan_bits * period} {vdd} {t_scan + scan_bits * period + edge} 0)
rscan  scan_s  scan_en 100

.param t_one = '(rst_cycles + load_bits - window_bits - 0.5) * period + 3n'
vsin   sin_s   0 pwl(0 0 {t_one} 0 {t_one + edge} {v_load} {t_one + period} {v_load} {t_one + period + edge} 0)
rsin   sin_s   scan_in 100
