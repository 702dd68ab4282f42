# ============================================================================
# timing.tcl  routed trim_ctrl at one Liberty corner
# ============================================================================
foreach name {TIMING_CORNER TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach name {TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if {![file readable $::env($name)]} {
    error "$::env($name): no such file"
  }
}

# ----------------------------------------------------------------------------
# Design, parasitics and constraints
# ----------------------------------------------------------------------------
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

sta::with_output_to_variable setup_problems {check_setup -verbose}
if {[string trim $setup_problems] ne ""} {
  error "check_setup:\n$setup_problems"
}

# Drivers without parasitics are allowed only where nothing is loaded: the
# unused half-adder sums and the tree builder's dummy loads.
sta::with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
set block [ord::get_db_block]
set loaded {}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {![regexp {^\S+/\S+$} $name]} {
    continue
  }
  set iterm [$block findITerm $name]
  if {$iterm eq "NULL"} {
    lappend loaded $name
    continue
  }
  set net [$iterm getNet]
  if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
    lappend loaded $name
  }
}
if {[llength $loaded] > 0} {
  error "drivers of loaded nets without parasitics: $loaded"
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
sta::with_output_to_variable setup {report_checks -path_delay max -group_path_count 1 -digits 4}
sta::with_output_to_variable hold {report_checks -path_delay min -group_path_count 1 -digits 4}
sta::with_output_to_variable electrical {report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4}
sta::with_output_to_variable worst_setup {report_worst_slack -max -digits 4}
sta::with_output_to_variable worst_hold {report_worst_slack -min -digits 4}

set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report "liberty [file tail $::env(TIMING_LIB)]"
puts $report "parasitics [file tail $::env(TIMING_SPEF)]"
puts $report "==== setup"
puts $report [string trim $setup]
puts $report "==== hold"
puts $report [string trim $hold]
puts $report "==== electrical"
puts $report [string trim $electrical]
puts $report "==== worst"
puts $report [string trim $worst_setup]
puts $report [string trim $worst_hold]
close $report
