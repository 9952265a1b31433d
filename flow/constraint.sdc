# PWM decoder constraints
source /opt/signoff/sdc.tcl

set period 2500.0

# Clock from the chain's last delay cell
create_clock -name DCLK -period $period [get_ports DCLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlygate4sd3_1 -pin X [get_ports DCLK]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BIT comes from the chain's bit flop
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports BIT]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports RST_N]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival DCLK]

# BIT is launched by STROBE just before the DCLK edge that takes it, and settles at least 1.99 ns ahead of that edge
# at the locked corners (least at ss_cold, on transistors), so it is timed from the edge before. It next moves
# at least one symbol interval later (2.0 us, fast range), so a min of 1000 ns leaves room for any spread of
# the gap-end delay and keeps hold repair off BIT, where a buffer would eat the lead.
set_input_delay {*}$outside -max [expr {$period - 1.99}] [get_ports BIT]
set_input_delay {*}$outside -min 1000.0 [get_ports BIT]

# RST_N comes from the tag's power-on logic, which releases it between symbols, away from any DCLK edge
set_input_delay {*}$outside -max [expr {$period / 2}] [get_ports RST_N]
set_input_delay {*}$outside -min [expr {$period / 2}] [get_ports RST_N]

# The outputs must settle within 100 ns of DCLK rising and hold until the next edge
set_output_delay {*}$outside -max [expr {$period - 100.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
