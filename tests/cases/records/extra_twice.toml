# A figure of another run where the signoff run has one

[[figure]]
row = "deskew_step"
values = {slow = 12.0}
source = "schematic"
run = "`make deskew CORNER=slow`"
