# ------------------------------------------------------------------------------
# constraint.sdc
# Clock and port constraints of crudac_logic
# ------------------------------------------------------------------------------
current_design crudac_logic

set period     20.0
set io_share   0.2
set driver     sky130_fd_sc_hd__buf_4
set load_pf    0.02

# Clock
create_clock -name clk -period $period [get_ports clk]

# Ports
set inputs [all_inputs -no_clocks]
set_input_delay  [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell $driver -pin X [all_inputs]
set_load $load_pf [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
