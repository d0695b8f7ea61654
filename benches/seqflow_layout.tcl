read_db $::env(SEQFLOW_ODB)
set block [ord::get_db_block]

# ROUTING
drt::check_drc -output_file $::env(SEQFLOW_DRC)
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "the router's check left no DRC markers"
}
set drc [$markers getMarkerCount]

set open 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr open
  }
}

# ANTENNAS
set antennas [check_antennas -report_file $::env(SEQFLOW_ANTENNAS)]

puts "routing: $drc DRC markers, $open unrouted nets, $antennas antenna nets"
puts "violations = [expr {$drc + $open + $antennas}]"
