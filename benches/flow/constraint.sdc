# Slice logic constraints
source /opt/signoff/sdc.tcl

# Gearbox clocks, at the ports from the RX and TX dividers
set clk_period 8.0
set gearbox_period [expr {$clk_period / 2}]
create_clock -name rx_clk250 -period $gearbox_period [get_ports rx_clk250]
create_clock -name tx_clk250 -period $gearbox_period [get_ports tx_clk250]

# Word clocks
# The RX word clock is generated at the Valid lane gearbox's own divider. The
# TX word clock comes from the TX divider outside the logic, with no path from
# tx_clk250 to generate it on, so it is a clock at its port of twice the
# gearbox period, rising with tx_clk250.
set rx_divider [get_pins -of_objects [get_nets {lanes\[16\].rx_gear.word_clk}] -filter "direction == output"]
create_generated_clock -name clk -source [get_ports rx_clk250] -divide_by 2 $rx_divider
create_clock -name tx_clk -period $clk_period [get_ports tx_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The RX clocks come from the forwarded clock and the TX clocks from the local
# divider, so their phase is unknown. Each crossing is bounded to one word
# clock from launch to capture without clock latency, and has no hold check.
set rx_clocks [get_clocks {rx_clk250 clk}]
set tx_clocks [get_clocks {tx_clk250 tx_clk}]
set_max_delay -ignore_clock_latency $clk_period -from $rx_clocks -to $tx_clocks
set_max_delay -ignore_clock_latency $clk_period -from $tx_clocks -to $rx_clocks
set_false_path -hold -from $rx_clocks -to $tx_clocks
set_false_path -hold -from $tx_clocks -to $rx_clocks

# Release the reset as the gearbox dividers need it
# rst is released while the forwarded clock and the TX divider are parked, so
# that every gearbox divider leaves reset before the first edge. Its release is
# bounded to one word clock and has no recovery check against a running clock.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# Time each RX word's hold from its own load
# The gearbox loads a word only on the rx_clk250 edge where the word clock
# falls, so the coincident edge where the word clock rises launches nothing
# and hold is judged one gearbox period later.
set_multicycle_path -hold 1 -start -from [get_clocks rx_clk250] -to [get_clocks clk]

# Give each lane's slip two gearbox periods
# The slip changes only during alignment, which skips the words of the next
# five word clocks. The gearbox's delay registers may take a byte of the old
# or a mixed slip on the gearbox edge after the change, so the words loaded
# in the next two word clocks may be wrong. Every later load sees the new slip.
set_multicycle_path -setup 2 -end -from [get_clocks clk] -to [get_clocks rx_clk250]
set_multicycle_path -hold 1 -end -from [get_clocks clk] -to [get_clocks rx_clk250]

# Derate cells and nets by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load every port
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Sort the ports by clock
# Deserialiser and serialiser bytes and the user's RX word clock belong to
# the gearbox clocks, ports named tx_ to the TX word clock, the rest to the
# RX word clock.
proc port_clock { name } {
  if { [string match rx_byte* $name] || $name eq "rx_clk" } { return rx_clk250 }
  if { [string match tx_byte* $name] } { return tx_clk250 }
  if { [string match tx_* $name] } { return tx_clk }
  return clk
}
set ports {}
foreach {direction list} [list input [all_inputs -no_clocks] output [all_outputs]] {
  foreach port $list {
    dict lappend ports [port_clock [get_name $port]],$direction $port
  }
}

# Budget the ports from the mean clock arrival
# Before the tree this is the clock itself, after it a register's clock pin
# at the tree's mean, so that port hold is judged against the real tree. The
# outside takes a quarter of the port's clock period at most.
foreach key [dict keys $ports] {
  lassign [split $key ,] clock direction
  set outside [at_mean_arrival $clock]
  set most [expr {[get_property [get_clocks $clock] period] / 4}]
  if { $direction eq "input" } {
    set_input_delay {*}$outside -max $most [dict get $ports $key]
    set_input_delay {*}$outside -min 0.1 [dict get $ports $key]
  } else {
    set_output_delay {*}$outside -max $most [dict get $ports $key]
    set_output_delay {*}$outside -min 0.0 [dict get $ports $key]
  }
}
