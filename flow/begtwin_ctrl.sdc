current_design begtwin_ctrl

# CLOCK
set period 25.0
create_clock -name CK -period $period [get_ports CK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# A channel's code and DONE are captured on the CK rising edge that starts its next track phase. At slow they
# arrive up to 20.3 ns after the rising edge ahead of it (a sampling edge 1.1 ns after CK falls, 31.4 ns of
# conversion, and the last bit up to 0.28 ns after DONE), so the maximum keeps 0.7 ns over that. DONE falls
# 0.85 ns after the capture edge at fast, and PHA moves 12.9 to 13.5 ns after a rising edge. adc_sine holds
# these delays against every conversion of its record (rows engine_input_delay and engine_input_hold).
set_input_delay -max 21.0 -clock CK [get_ports {DA[*] DB[*] DONEA DONEB}]
set_input_delay -min 0.5 -clock CK [get_ports {DA[*] DB[*] DONEA DONEB}]
set_input_delay -max 14.5 -clock CK [get_ports PHA]
set_input_delay -min 12.5 -clock CK [get_ports PHA]

# The delay codes act on the next sample in the core, and DOUT is taken on the following CK edge, so both
# keep 40 % of the period for the wiring and setup beyond the engine.
set_output_delay [expr {0.4 * $period}] -clock CK [all_outputs]

# EN clears the reset synchroniser asynchronously and its release is taken by two flops on CK, so no path
# from EN is timed.
set_false_path -from [get_ports EN]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
