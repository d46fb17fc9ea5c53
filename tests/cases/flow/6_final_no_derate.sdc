current_design raikol_sequencer
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
