# Controller: one 4 MHz clock. Port budgets count from the registers' mean clock arrival
# (a plain -clock clk before the tree is built).

set period 250
create_clock -name clk -period $period [get_ports clk]

# 5% derates
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# A buf_4 drives each input; 10 fF on each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Inputs: 20% of the period
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {rst_n run ready}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n run ready}]

# cmp: 82% of the period. The comparator samples at the falling edge, 125 ns after the rising one,
# and a decision of little overdrive can reach cmp through its level_down up to 80 ns later, 205 ns
# after the rising edge that the dn flop samples it on.
set_input_delay {*}$outside -max [expr {0.82 * $period}] [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# Outputs: 20% of the period
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
