# sb_trim_reg: the tester's write clock

current_design sb_trim_reg

# A tester writes the register a few times per part, so 10 ns is a generous period.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester inputs and the macro's trim pins
set inputs [list [get_ports rst_n] [get_ports we] [get_ports {d[*]}]]
set_input_delay -clock clk -max [expr {0.3 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.3 * $period}] [get_ports {q[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {q[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [get_ports {q[*]}]
set_max_fanout 8 [current_design]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
