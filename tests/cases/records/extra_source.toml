# A figure that names no known source

[[figure]]
row = "energy"
values = {typical = 8.4}
source = "simulation"
run = "`signoff sim` of the power bench"
