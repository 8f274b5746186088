# routing violations of the final database, by the detailed router's own checker

read_db $::env(RESULTS)/6_final.odb
drt::check_drc -output_file $::env(REPORT)

set count 0
set report [open $::env(REPORT)]
foreach line [split [read $report] "\n"] {
  if { [string match "violation type:*" $line] } {
    incr count
  }
}
close $report

# The checker also leaves its markers in the database, and the two counts
# must agree before the report is trusted.
set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
if { $markers != $count } {
  puts "report lists $count violations, database holds $markers markers"
  exit 1
}
puts "violations $count"
