# worst setup and hold slack of the routed sequencer, one Liberty corner loaded

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

report_checks -path_delay max -group_path_count 5 > $::env(REPORT).setup.rpt
report_checks -path_delay min -group_path_count 5 > $::env(REPORT).hold.rpt
check_setup -verbose > $::env(REPORT).check.rpt

# A design with no timed path reports an infinite slack, which must not pass.
foreach {name mode} {setup -max hold -min} {
  set slack [sta::worst_slack $mode]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts "no $name path timed"
    exit 1
  }
  puts [format "%s_ns %.4f" $name $slack]
}
