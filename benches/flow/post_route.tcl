# Antenna repair after detailed routing

# Repair, then route the changed nets again
# The filler placed before routing leaves no room for a diode, so it comes out
# for the repair and goes back before the nets are routed again.
set passes 0
while { [check_antennas] && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  remove_fillers
  repair_antennas
  detailed_placement
  filler_placement $::env(FILL_CELLS)
  check_placement
  detailed_route {*}$::all_args
  incr passes
}
