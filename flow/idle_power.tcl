# SESSION
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_sdc $::env(ENGINE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# ACTIVITY
# Every pin of the engine takes its activity from the gate-level simulation after CALDONE. A pin that the
# VCD misses would fall back on the default activity, so run.sh fails when the count printed here is not zero.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
puts "idle_power_mw = [format %.4f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]]"
