# ----------------------------------------------------------------------------------------------------------
# sta.tcl: worst slacks of the routed numir_ctrl, one corner
# ----------------------------------------------------------------------------------------------------------
read_liberty $::env(STA_LIB)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)

# Reset synchroniser present
set sync [get_pins rst_sync*/RESET_B]
if {[llength $sync] != 2} {
    error "expected the reset pins of two synchroniser flops, found [llength $sync]"
}

report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts "setup = [worst_slack -max]"
puts "hold = [worst_slack -min]"
