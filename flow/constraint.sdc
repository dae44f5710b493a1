# Converter logic constraints

source /opt/signoff/sdc.tcl

# Logic clock, 24 MHz
set period 41.667
create_clock -name lclk -period $period [get_ports lclk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports lclk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The comparators decide at least 2 ns ahead of the logic clock's falling edge, which stores their
# decision, so dh and dl count from the falling edge. They change again only at the next strobe, 19 ns
# or more after that edge, and are given half of it as their hold budget. The outputs must settle
# within 5 ns of the rising edge, the least gap to the next early phase. PD and CAL come from the
# bench's pins with no clock, and are given half a period.
set outside [at_mean_arrival lclk]
set digits [get_ports {dh dl}]
set controls [get_ports {pd cal}]
set_input_delay {*}$outside -clock_fall -max [expr {$period - 2.0}] $digits
set_input_delay {*}$outside -clock_fall -min 9.5 $digits
set_input_delay {*}$outside -max [expr {$period / 2}] $controls
set_input_delay {*}$outside -min 0.0 $controls
set_output_delay {*}$outside -max [expr {$period - 5.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
