# -----------------------------------------------------------------------------
# es_count.sdc   es_count clock, ports and derates
# -----------------------------------------------------------------------------

current_design es_count

# 12.6 MHz modulator clock
set period  79.37
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# bs leaves the comparator's latch once it has decided after clk falls: no
# sooner than the falling edge itself (min 0) and within 5 ns (max)
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports bs]

# tester ports and reset, launched on the rising edge
set tester_inputs [get_ports {rst_n tmode scan_en scan_in}]
set_input_delay  -clock clk -max [expr {0.2 * $period}] $tester_inputs
set_input_delay  -clock clk -min 1.0                    $tester_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05
