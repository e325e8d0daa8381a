# Slice logic constraints
source /opt/signoff/sdc.tcl

# Word clocks
set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name tx_clk -period $clk_period [get_ports tx_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The RX word clock comes from the forwarded clock and the TX word clock from
# the local divider, so their phase is unknown. Each crossing is bounded to one
# period from launch to capture without clock latency, and has no hold check.
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks clk] -to [get_clocks tx_clk]
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks tx_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks tx_clk]
set_false_path -hold -from [get_clocks tx_clk] -to [get_clocks clk]

# Derate cells and nets by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load every port
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Sort the ports by word clock
# Ports named tx_ belong to the TX word clock, every other port to the RX one.
set ports {}
foreach {direction list} [list input [all_inputs -no_clocks] output [all_outputs]] {
  foreach port $list {
    set clock [expr {[string match tx_* [get_name $port]] ? "tx_clk" : "clk"}]
    dict lappend ports $clock,$direction $port
  }
}

# Budget the ports from the mean clock arrival
# Before the tree this is the clock itself, after it a register's clock pin
# at the tree's mean, so that port hold is judged against the real tree.
foreach clock {clk tx_clk} {
  set outside [at_mean_arrival $clock]
  set_input_delay {*}$outside -max 2.0 [dict get $ports $clock,input]
  set_input_delay {*}$outside -min 0.1 [dict get $ports $clock,input]
  set_output_delay {*}$outside -max 2.0 [dict get $ports $clock,output]
  set_output_delay {*}$outside -min 0.0 [dict get $ports $clock,output]
}
