# dll_logic at 75 MHz on clk_div
current_design dll_logic

set clk_period 13.333
set io_pct 0.2

create_clock -name clk_div -period $clk_period [get_ports clk_div]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# miss_clr is clk_div gated by a register on the falling edge, so it is a clock at lockdet and
# gets no output delay here.
set inputs [all_inputs -no_clocks]
set outputs [get_ports {rdata[*] band[*] preset cp_en sel_corr out_en pwcl_en arm missing_clr ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

set_input_delay [expr {$clk_period * $io_pct}] -clock clk_div $inputs
set_output_delay [expr {$clk_period * $io_pct}] -clock clk_div $outputs
