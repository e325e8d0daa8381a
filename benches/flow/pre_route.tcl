# Fill before detailed routing

# Fill the rows with plain filler
# Filler placed here is routed around, and the flow's own fill step after
# routing then finds nothing left to fill.
filler_placement $::env(FILL_CELLS)
check_placement
