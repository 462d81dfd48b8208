current_design queltra_trim

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [list [get_ports rst_n] [get_ports start] [get_ports Q*]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# tester side
set_input_delay 2.0 -clock clk [get_ports {rst_n start}]
set_output_delay 2.0 -clock clk [get_ports {busy done code* outcome*}]

# Q is valid within the specification's read access of 5 ns. The 0.5 ns hold is assumed: the
# earliest change of Q measured is 0.751 ns at ff_hot and code 2 (trimmed), and codes 0 and 1 come
# one and two trim steps earlier, about 0.64 ns.
set_input_delay -max 5.0 -clock clk [get_ports Q*]
set_input_delay -min 0.5 -clock clk [get_ports Q*]

# macro inputs leave on the falling edge and are sampled on the next rising one
set_output_delay -max 2.0 -clock clk [get_ports {CEN WEN A* D* TRIM*}]
set_output_delay -min -1.0 -clock clk [get_ports {CEN WEN A* D* TRIM*}]
