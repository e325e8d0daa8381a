# A printed figure at a corner whose bench log is missing

[[figure]]
row = "eye_height"
printed = "lane.eye_height_mv"
corners = ["typical", "fast", "slow"]
source = "schematic"
