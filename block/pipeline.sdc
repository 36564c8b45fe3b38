# ======================================================================
# pipeline.sdc   register pipeline at 10 MHz
# ======================================================================

set clock_period 100.0
set io_delay     10.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# ports
# Every register takes D on both clock edges, so the ports are launched
# and captured on both edges as well.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  $io_delay -clock clk $data_inputs
set_input_delay  $io_delay -clock clk -clock_fall -add_delay $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_output_delay $io_delay -clock clk -clock_fall -add_delay [all_outputs]

set_driving_cell -lib_cell buf_x4 -pin X $data_inputs
set_load 0.010 [all_outputs]
