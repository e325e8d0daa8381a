# Slack and derate of the routed slice
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

# Read the extracted parasitics
set spef $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $spef] } {
  error "flow report: $spef is missing"
}
read_spef $spef

# Check that every endpoint is constrained
check_setup -verbose > $::env(REPORTS_DIR)/flow_check_setup.rpt
set checks [string trim [read [open $::env(REPORTS_DIR)/flow_check_setup.rpt]]]
if { $checks ne "" } {
  error "flow report: check_setup is not clean:\n$checks"
}

# Read back the derates as the timer holds them
source [file join [file dirname [info script]] derate.tcl]
set constraints $::env(REPORTS_DIR)/flow_constraints.sdc
write_sdc -no_timestamp $constraints
set derate_pct [flow_derate_pct [read [open $constraints]]]
foreach line [split [read [open $constraints]] "\n"] {
  if { [string match set_timing_derate* $line] } {
    puts "flow report: derate read back as '$line'"
  }
}

# Report each corner apart
set worst {max {} min {}}
foreach corner $::env(CORNERS) {
  foreach {side check} {max setup min hold} {
    set slack [sta::worst_slack -corner $corner -$side]
    set tns [sta::total_negative_slack -corner $corner -$side]
    if { abs($slack) > 1e3 } {
      error "flow report: no $check path at the $corner corner"
    }
    puts [format "flow report: %s %s worst slack %.4f ns, tns %.4f ns" $corner $check $slack $tns]
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    dict lappend worst $side $slack
    report_checks -scenes $corner -path_delay $side -format full_clock_expanded \
      -fields {slew capacitance fanout} -digits 4 \
      > $::env(REPORTS_DIR)/flow_${check}_${corner}.rpt
  }
}

# Check the corners against the timer's own worst over both
foreach side {max min} {
  set file $::env(REPORTS_DIR)/flow_worst_$side.rpt
  report_worst_slack -$side -digits 4 > $file
  report_tns -$side -digits 4 >> $file
  set text [read [open $file]]
  puts "flow report: [join [split [string trim $text] "\n"] {, }]"
  if { ![regexp {worst slack \S+ (\S+)} $text -> overall] } {
    error "flow report: unparsed report_worst_slack output '$text'"
  }
  set least [tcl::mathfunc::min {*}[dict get $worst $side]]
  if { abs($overall - $least) > 1e-4 } {
    error "flow report: report_worst_slack -$side gives $overall against $least over the corners"
  }
}

puts [format "derate_pct = %.2f" $derate_pct]
