# flow bench, one OpenROAD session: FB_MODE=route counts antenna violations (check_antennas)
# and unrouted signal nets on the final odb; FB_MODE=sta judges one corner with only that
# corner's Liberty (FB_LIB), the routed parasitics (FB_SPEF) and the block's SDC (FB_SDC,
# which holds the 5% derate). Run by scripts/flow_bench.sh, which reads what it prints.
if {$::env(FB_MODE) eq "route"} {
  read_db $::env(FB_ODB)
  check_antennas
  set unrouted 0
  set routed 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
      incr unrouted
      puts "unrouted net: [$net getName]"
    } else {
      incr routed
    }
  }
  puts "fb_routed_nets = $routed"
  puts "fb_unrouted_nets = $unrouted"
} elseif {$::env(FB_MODE) eq "sta"} {
  read_liberty $::env(FB_LIB)
  read_db $::env(FB_ODB)
  read_sdc $::env(FB_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(FB_SPEF)
  # unconstrained endpoints, unclocked registers and the like: printed, counted by the shell
  check_setup -verbose
  report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3
  report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "fb_setup_ns = [format %.4f [worst_slack -max]]"
  puts "fb_hold_ns = [format %.4f [worst_slack -min]]"
} else {
  error "FB_MODE is route or sta"
}
