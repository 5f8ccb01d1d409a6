current_design begtwin_ctrl

# CLOCK
set period 25.0
create_clock -name CK -period $period [get_ports CK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# A channel's code and DONE settle about 7 ns after the rising edge ahead of their capture (18.7 ns of
# conversion from a sample taken just after the falling edge), so 40 % of the period leaves room. PHA is
# given the same budget.
set_input_delay 10.0 -clock CK [get_ports {DA[*] DB[*] DONEA DONEB}]
set_input_delay 10.0 -clock CK [get_ports PHA]

# The delay codes act on the next sample in the core, and DOUT is taken on the following CK edge, so both
# keep 40 % of the period for the wiring and setup beyond the engine.
set_output_delay [expr {0.4 * $period}] -clock CK [all_outputs]

# EN clears the reset synchroniser asynchronously and its release is taken by two flops on CK, so no path
# from EN is timed.
set_false_path -from [get_ports EN]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
