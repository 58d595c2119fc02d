# One timing corner of the routed lubiq_seq, with the flow's own extraction

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Recovery and removal are checked on every asynchronous reset pin
set sta_recovery_removal_checks_enabled 1

# The SDC measures its port budgets on the built tree. Its set_load comes after
# the first read of the parasitics, which is therefore repeated.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set reports $::env(TIMING_REPORTS)
file mkdir $reports

# Every endpoint's worst path, setup and recovery, then hold and removal
report_checks -path_delay max -group_path_count 10000 -endpoint_path_count 1 \
  -format full_clock_expanded -digits 4 > $reports/max.rpt
report_checks -path_delay min -group_path_count 10000 -endpoint_path_count 1 \
  -format full_clock_expanded -digits 4 > $reports/min.rpt
check_setup -verbose > $reports/check_setup.rpt
sta::redirect_file_begin $reports/units.rpt
report_units
sta::redirect_file_end

# Unrouted nets
set routing [open $reports/routing.rpt w]
set nets 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr nets
  if {[$net getWire] eq "NULL"} {
    puts $routing "unrouted net [$net getName]"
    incr unrouted
  }
}
puts $routing "unrouted nets = $unrouted of $nets"
close $routing
