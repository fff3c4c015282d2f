# Trim logic constraint

set period 100.0
set tester_delay [expr {0.2 * $period}]
set bound [expr {0.1 * $period}]

# Trim clock, 10 MHz at most
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Reset, released by the tester within its input window, so recovery and removal are timed like data
set_input_delay {*}$outside -max $tester_delay [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# Search code and done, read by the tester
set tester_outputs [get_ports {trim_code[*] trim_done}]
set_output_delay {*}$outside -max $tester_delay $tester_outputs
set_output_delay {*}$outside -min 0.0 $tester_outputs

# The remaining ports have no window of their own. Their delays are zero, so that every port is
# constrained, and the max delays below replace the setup check on their paths.
set unwindowed_inputs [get_ports {trim_start comp trim_static[*]}]
set_input_delay {*}$outside 0.0 $unwindowed_inputs
set_output_delay {*}$outside 0.0 [get_ports {trim[*]}]

# trim_start and comp are asynchronous, and each enters a two-register synchroniser. Their path to
# the first stage is bounded to a tenth of the period, so that comp is sampled no more than 10 ns
# later than the settling time that the search allows. No hold check applies to them.
set asynchronous_inputs [get_ports {trim_start comp}]
set_max_delay -ignore_clock_latency $bound -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# trim drives the DAC inside the macro, and nothing samples it with clk. Every path to it, from the
# select, from the search code and from the static pins, is bounded to a tenth of the period.
set_max_delay -ignore_clock_latency $bound -to [get_ports {trim[*]}]

# trim_static has no clock in the field. The tester changes it only while trim_start is high and the
# DAC takes the search code, so it has no hold check.
set_false_path -hold -from [get_ports {trim_static[*]}]
