# Each corner is timed in a session of its own with only its Liberty loaded, so that no clock
# latency mixes the two corners.
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "$name has no constrained path"
  }
  puts [format "%s = %.3f" $name $value]
}

# path reports
set reports $::env(CORNER_REPORTS)
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
report_checks -from [get_ports fire_q] -path_delay min_max -digits 3 > $reports/fire_q.rpt
check_setup -verbose > $reports/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# slack
figure setup_slack_ns [worst_slack -max]
figure hold_slack_ns [worst_slack -min]

set fire_paths [find_timing_paths -from [get_ports fire_q] -path_delay min]
if {[llength $fire_paths] == 0} {
  error "fire_q has no hold check"
}
figure fire_q_hold_slack_ns [get_property [lindex $fire_paths 0] slack]

# routing
set block [ord::get_db_block]
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "the database holds no DRC markers from the detailed router"
}
set antenna [check_antennas]

# a signal net with two or more pins and no wire is open
set opens 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr opens
  }
}
puts "route_violations = [expr {[$markers getMarkerCount] + $antenna + $opens}]"

# size
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
set area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}
puts [format "area_um2 = %.1f" $area]
puts "cell_count = $cells"
