# Raikol sequencer: timing constraints for the stock OpenROAD flow.
# Ports and leaf pins only. Read twice by the flow: at synthesis, and again once the clock tree
# is built (the post-CTS hook sets ::clock_tree_built to 1 first).

# The channel's clock: 20 MHz.
create_clock -name clk -period 50 [get_ports clk]

# Setup: 0.1 ns cycle jitter of the sensor's clock and 0.2 ns of skew to the row logic. Hold:
# the skew only, as one edge launches and captures.
set_clock_uncertainty -setup 0.3 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# 5 % on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input is driven by a kit buf_2, the buffer the channel's driver bench puts on each
# control line. Every output sees one kit buf_2 input (1.7 fF in the typical Liberty) and
# about 20 fF of route to the level-shifting drivers (that bench's estimate for a control line).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.025 [all_outputs]

set raikol_async   [get_ports {wake rst_n}]
set raikol_outputs [get_ports {bias_en pre rst_pix tx sel shr shs en ready}]

# The register clock pin whose clock arrival lies nearest the mean over all registers.
proc raikol_mean_clock_pin {} {
  set clock_pins [all_registers -clock_pins]
  if {[llength $clock_pins] == 0} {
    error "raikol_sequencer.sdc: no register clock pins"
  }
  set sum 0.0
  foreach pin $clock_pins {
    set sum [expr {$sum + [get_property $pin arrival_max_rise]}]
  }
  set mean [expr {$sum / [llength $clock_pins]}]
  set nearest ""
  foreach pin $clock_pins {
    set distance [expr {abs([get_property $pin arrival_max_rise] - $mean)}]
    if {$nearest eq "" || $distance < $nearest_distance} {
      set nearest $pin
      set nearest_distance $distance
    }
  }
  return $nearest
}

# Before the tree the budgets count from the clock edge at the clk port. Once it is built they
# count from that register's clock pin (-reference_pin, right at each corner): the row logic's
# registers hang on the same clock, so its edge reaches them about when it reaches ours.
set raikol_clock [list -clock clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
  lappend raikol_clock -reference_pin [raikol_mean_clock_pin]
  # the budgets below replace those of the first reading
  unset_output_delay -clock clk $raikol_outputs
}

# wake and rst_n are asynchronous: wake passes the two-flop synchroniser, and rst_n asserts at
# once and releases through the reset synchroniser, so neither has a cycle to meet. A false path
# rather than a data-path limit: each reaches only its synchroniser's first flops, a few cells
# from its port, and no logic compares the two.
set_false_path -from $raikol_async

# The outputs drive the channel's level shifters and VDD-side buffers, which are not clocked.
# Late: half the period for the drivers and lines, so every control has settled by mid-cycle
# and the order of edges between cycles holds (the GAP cycle keeps TX off SHR's hold edge).
# Early: no credit, a control may not move before the edge reaches our registers.
set_output_delay -max 25 {*}$raikol_clock $raikol_outputs
set_output_delay -min 0 {*}$raikol_clock $raikol_outputs
