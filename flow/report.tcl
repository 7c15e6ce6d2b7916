set results $::env(WH_RESULTS)

# DESIGN AND ONE CORNER
foreach lib $::env(WH_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# TIMING
puts "corner $::env(WH_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

if {$::env(WH_LAYOUT) == 1} {
  # ROUTING DRC
  drt::check_drc -output_file $::env(WH_DRC_REPORT)
  set markers 0
  set category [[ord::get_db_block] findMarkerCategory DRC]
  if {$category ne "NULL"} {
    set markers [$category getMarkerCount]
  }
  puts "drc markers $markers"

  # ANTENNA
  check_antennas

  # UNROUTED NETS
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
      continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
      incr unrouted
    }
  }
  puts "unrouted nets $unrouted"
}
