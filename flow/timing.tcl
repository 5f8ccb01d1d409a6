# SESSION
set corner $::env(CORNER)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typical sg13g2_stdcell_typ_1p20V_25C.lib
}
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]

# CONSTRAINTS
read_sdc $::env(ENGINE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# SLACK
# With no constrained path the timer answers a huge number, which must not read as slack.
foreach {name delay} {setup_slack -max hold_slack -min} {
  set slack [worst_slack $delay]
  if {abs($slack) > 1e3} { error "$name: no constrained path" }
  puts "$name = [format %.4f $slack]"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# POWER
# Data inputs toggle on one CK edge in ten, and the engine's gated clock runs, as during calibration.
set_power_activity -input -activity 0.1
report_power -digits 6
puts "power_mw = [format %.4f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]]"
