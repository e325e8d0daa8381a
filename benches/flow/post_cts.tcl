# Timing repair once the tree is built

# Read the constraints again, then repair
# The port delays move to the tree's mean arrival here, so the SDC is read
# again before repair. SDC_FILE is erased by this stage, hence FLOW_SDC.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper

# Legalise what the repair moved
detailed_placement
check_placement -verbose
