# hostim controller checks after the flow

# Read the corner libraries and the routed design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb

# Extract the wires at maximum and minimum RC
define_process_corner -ext_model_index 0 X
foreach {corner rules} [list slow $::env(RCX_MAX) fast $::env(RCX_MIN)] {
  extract_parasitics -ext_model_file $rules
  write_spef $::env(CHECK_DIR)/$corner.spef
}

# Time both corners with propagated clocks
read_sdc $::env(SDC)
set_cmd_units -time ns
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
foreach corner {slow fast} {
  read_spef -corner $corner $::env(CHECK_DIR)/$corner.spef
}
foreach corner {slow fast} {
  puts "result setup_$corner [worst_slack -corner $corner -max]"
  puts "result hold_$corner [worst_slack -corner $corner -min]"
  report_checks -corner $corner -path_delay min_max -group_path_count 3 -digits 4 \
    > $::env(CHECK_DIR)/paths_$corner.rpt
}

# Count nets without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "result unrouted_nets $unrouted"

# Count nets that break the antenna rules
puts "result antenna_nets [check_antennas -report_file $::env(CHECK_DIR)/antennas.rpt]"
