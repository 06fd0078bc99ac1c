# worst slacks of the routed design, one corner at a time, with the flow's parasitics and
# constraints, and the design rule checks of every corner
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "figure setup_slack_${corner}_ns [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "figure hold_slack_${corner}_ns [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# every path from a tap to the phases that read it must be timed, both ways, at both corners
set untimed 0
foreach {tap phases} {d1 {phi_s} d2 {phi_t phi_d phi_c} d3 {phi_s phi_h phi_r} d4 {phi_az}} {
  foreach phase $phases {
    foreach port [list $phase ${phase}_b] {
      foreach corner {slow fast} {
        foreach delay {max min} {
          set paths [find_timing_paths -from [get_ports $tap] -to [get_ports $port] \
            -path_delay $delay -corner $corner -unconstrained]
          if {[llength $paths] == 0 || [[lindex $paths 0] is_unconstrained]} {
            puts "untimed: $tap to $port, $delay, $corner"
            incr untimed
          }
        }
      }
    }
  }
}
puts "figure untimed_tap_paths $untimed"

with_output_to_variable setup_report {
  check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock \
    -multiple_clock -loops -generated_clocks
}
puts $setup_report
puts "figure setup_warnings [llength [lsearch -all -regexp [split $setup_report \n] {\S}]]"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure max_fanout_violations [sta::max_fanout_violation_count]"
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
