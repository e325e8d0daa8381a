# Figures of the test tables from other runs, and prints of the run

[source]
bench = {model = "model"}

[status]
prbs_typical = "on schematic samplers"

[condition]
deskew_step = "at a load of 30 fF"

[[extra]]
name = "leg_skew"
label = "CKP against CKN leg skew"
unit = "ps"
limit = "12 ps planned"
after = "deskew_step"

[[extra]]
name = "track_edges"
label = "Track lane's edges against the decision points"
limit = "within one deskew step"

[[figure]]
row = "leg_skew"
printed = "match.leg_skew_ps"
corners = ["typical", "slow", "fast"]
source = "schematic"

[[figure]]
row = "eye_height"
printed = "lane.eye_height_mv"
corners = ["typical", "fast"]
source = "schematic"

[[figure]]
row = "pullup_impedance"
values = {slow = [29.5, 31.0], fast = [29.6, 31.3]}
samples = 10
source = "schematic"
run = "`signoff sim` of the zcal bench"

[[figure]]
row = "energy"
values = {typical = 8.4}
source = "schematic"
run = "`signoff sim` of the power bench"

[[figure]]
row = "track_edges"
text = {typical = "3.7 and 7.2 ps early"}
source = "schematic"
run = "`make lane-track`"
