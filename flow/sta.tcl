# ==============================================================================
# sta.tcl    routed logic timed at one Liberty corner
# ==============================================================================

set sta_recovery_removal_checks_enabled 1

read_liberty $::env(LOGIC_LIBERTY)
read_db      $::env(LOGIC_ODB)
read_spef    $::env(LOGIC_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)
set_propagated_clock [all_clocks]

# The SDC's loads come after the first read, so the parasitics are read again.
read_spef $::env(LOGIC_SPEF)

# ------------------------------------------------------------------------------
# Constraints and parasitics
# ------------------------------------------------------------------------------

puts "== checks"
check_setup -verbose

# The clock tree's dummy loads drive no net, so they have nothing to annotate.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers} $annotation -> whole]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  error "parasitic annotation report not understood"
}
set listed 0
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} continue
  incr listed
  set pin [get_pins -quiet $name]
  if {$pin eq "" || [$pin net] ne "NULL"} { incr unannotated }
}
if {$listed != $whole + $partial} { error "parasitic annotation lists $listed of [expr {$whole + $partial}] drivers" }
puts "unannotated $unannotated"

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

puts "== setup"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4

puts "== hold"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4

puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
