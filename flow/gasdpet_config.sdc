# Timing constraints of the configuration register
current_design gasdpet_config

set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set serial_inputs [get_ports {rst_n spi_sck spi_csn spi_mosi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $serial_inputs
set_input_delay [expr {0.2 * $clock_period}] -clock clk $serial_inputs

# The serial lines and the reset come from outside the clock domain and each
# meets a two-flop synchroniser first, so they carry no hold requirement.
set_false_path -hold -from $serial_inputs

set_load 0.010 [all_outputs]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
