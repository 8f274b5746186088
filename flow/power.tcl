# total power of the routed sequencer at one Liberty corner, from a simulated activity

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# The SDC times a 10 us clock, but power is wanted at the 100 Hz frame rate.
create_clock -name CLK -period 78125 [get_ports CLK]
set_propagated_clock [get_clocks CLK]

read_vcd -scope power_tb/dut $::env(VCD)

# A pin the dump does not cover would fall back to a guessed activity.
report_activity_annotation -report_unannotated > $::env(REPORT).activity.rpt
set annotation [open $::env(REPORT).activity.rpt]
set text [read $annotation]
close $annotation
if { ![regexp -line {^unannotated\s+0\s*$} $text] } {
  puts "pins without simulated activity, see $::env(REPORT).activity.rpt"
  exit 1
}

report_power -digits 6 > $::env(REPORT).rpt
set report [open $::env(REPORT).rpt]
set total ""
foreach line [split [read $report] "\n"] {
  if { [lindex $line 0] eq "Total" && [llength $line] == 6 } {
    set total [lindex $line 4]
  }
}
close $report
if { ![string is double -strict $total] || $total <= 0.0 } {
  puts "no total power read"
  exit 1
}
puts [format "total_w %.6e" $total]
