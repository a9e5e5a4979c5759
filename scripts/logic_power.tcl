# logic power, one OpenROAD session: the routed sequencer (LP_ODB) with the typical corner's
# Liberty (LP_LIB), its SDC (LP_SDC), the routed parasitics (LP_SPEF) and the switching
# activity of one window of a wake from a gate-level VCD (LP_VCD, instance LP_SCOPE).
# Run by scripts/logic_power.sh, which reads what it prints.
read_liberty $::env(LP_LIB)
read_db $::env(LP_ODB)
read_sdc $::env(LP_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LP_SPEF)
read_vcd -scope $::env(LP_SCOPE) $::env(LP_VCD)
report_activity_annotation
report_power -digits 6
set p [sta::design_power [sta::cmd_scene]]
puts "lp_internal_w = [lindex $p 0]"
puts "lp_switching_w = [lindex $p 1]"
puts "lp_leakage_w = [lindex $p 2]"
puts "lp_total_w = [lindex $p 3]"
