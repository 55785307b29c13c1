* -----------------------------------------------------------------------------
* scan_stimulus.spice   es_count's scan after its default window
* -----------------------------------------------------------------------------
* The including deck sets rst_cycles, window and scan_bits, and period, edge
* and vdd (benches/mod_stimulus.spice's clock). es_count counts the window
* from the first rising clock edge after rst_n rises, then its count is
* shifted out while the next window is shifted in.

* scan after the default window: scan_en high for scan_bits clock edges from
* edge window + 1, moved 3 ns after clk falls as bs is
.param t_scan = '(rst_cycles + window + 0.5) * period + 3n'
vscan  scan_s  0 pwl(0 0 {t_scan} 0 {t_scan + edge} {vdd}
+                    {t_scan + scan_bits * period} {vdd} {t_scan + scan_bits * period + edge} 0)
rscan  scan_s  scan_en 100

* next window shifted in MSB first: 256, its one bit at the eighth edge
.param t_one = '(rst_cycles + window + 7.5) * period + 3n'
vsin   sin_s   0 pwl(0 0 {t_one} 0 {t_one + edge} {vdd} {t_one + period} {vdd} {t_one + period + edge} 0)
rsin   sin_s   scan_in 100
