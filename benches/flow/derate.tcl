# Derate read back from written constraints

# Return the least early or late derate, in percent, of the cell and net
# delays in TEXT, the output of write_sdc. write_sdc gives one line for each
# derate, without type flags where the cell and net delays share it.
proc flow_derate_pct { text } {
  set text [string map [list "\\\n" " "] $text]
  set least ""
  set derated {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if { ![string match set_timing_derate* $line] } {
      continue
    }
    if { ![regexp {^set_timing_derate((?:\s+-[a-z_]+)+)\s+([0-9]+(?:\.[0-9]+)?)$} $line -> flags factor] } {
      error "unparsed derate line '$line'"
    }

    # Sort the flags
    set types {}
    set sides {}
    foreach flag $flags {
      switch -- $flag {
        -cell_delay - -net_delay - -cell_check { lappend types $flag }
        -early - -late { lappend sides $flag }
        -rise - -fall - -clock - -data { }
        default { error "unknown flag $flag in derate line '$line'" }
      }
    }
    if { [llength $sides] != 1 } {
      error "derate line '$line' names no single side"
    }
    if { $types eq "" } {
      set types {-cell_delay -net_delay}
    }

    # Keep the least margin over cell and net delays
    if { $sides eq "-early" } {
      set pct [expr { (1.0 - $factor) * 100.0 }]
    } else {
      set pct [expr { ($factor - 1.0) * 100.0 }]
    }
    foreach type $types {
      if { $type eq "-cell_check" } {
        continue
      }
      lappend derated $type$sides
      if { $least eq "" || $pct < $least } {
        set least $pct
      }
    }
  }

  foreach needed {-cell_delay-early -cell_delay-late -net_delay-early -net_delay-late} {
    if { $needed ni $derated } {
      error "no [string map {- { }} $needed] derate"
    }
  }
  return $least
}
