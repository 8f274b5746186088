# sequencer constraints, times in ns

current_design sequencer

# A 10 us period is 62% shorter than the 26.0 us tick of 300 Hz frames (38.4 kHz),
# the fastest frame rate the column offers, to leave margin.
set clk_period 10000
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks CLK]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive, and a load of 10 fF (Liberty counts pF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The outputs drive level shifters, which may take up to 2 us to flip, so we
# keep that much of every tick for them.
set shifter_delay 2000
set_output_delay -max $shifter_delay -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

# asynchronous inputs
set asynchronous [get_ports {EN RST_N}]
set_input_delay 0 -clock CLK $asynchronous

# EN and RST_N are bounded instead of timed against CLK. A change must reach every
# register and output within 1 us, so a release of RST_N kept 1 us clear of a CLK
# edge is safe. A maximum delay to an output still subtracts the output delay, so
# the level shifters' allowance is added back there.
set_max_delay 1000 -ignore_clock_latency -from $asynchronous -to [all_registers]
set_max_delay [expr {1000 + $shifter_delay}] -ignore_clock_latency -from $asynchronous -to [all_outputs]
set_false_path -hold -from $asynchronous

# RST_N drives the ready latch's gate, so the timer leaves the latch unclocked and
# its output untimed. That output only changes while EN or RST_N holds every
# register cleared.
