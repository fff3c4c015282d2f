# Routed timing at one corner

foreach library $::env(FLOW_LIB_FILES) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Read the constraint against the built tree
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
set_propagated_clock [all_clocks]
write_sdc -no_timestamp $::env(FLOW_TIMING_SDC)

# Stop on a driven net without parasitics. The tree's dummy loads drive no net and are passed.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts -nonewline $annotation
set block [ord::get_db_block]
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set terminal [$block findITerm $name]
  if {$terminal eq "NULL"} {
    set terminal [$block findBTerm $name]
  }
  if {$terminal eq "NULL" || [$terminal getNet] ne "NULL"} {
    error "$name drives a net with no parasitics"
  }
}
if {![regexp {Found 0 partially unannotated} $annotation]} {
  error "some nets are only partly annotated"
}

# Stop on an unconstrained port or endpoint
with_output_to_variable setup_report { check_setup -verbose }
if {[string trim $setup_report] ne ""} {
  puts $setup_report
  error "the constraint leaves paths unchecked"
}

# Report the worst paths, the pins' limits and the tree
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
