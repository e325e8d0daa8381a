* Clock leg buffer
.subckt clock_buffer in out vdd vss

* Deskew replica at code 16
* The data line's own stages, so that every parasitic of the data path is repeated. Code 16 fills
* stages 1 and 2 and leaves stages 3 and 4 empty, so both polarities carry equal loads as in the data line.
xstage1 in line1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage
xstage2 line1 line2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage
xstage3 line2 line3 vss vss vss vss vss vss vss vss vdd vss deskew_stage
xstage4 line3 line4 vss vss vss vss vss vss vss vss vdd vss deskew_stage

* Wire loads
cw1 line1 vss {wire_scale*2f}
cw2 line2 vss {wire_scale*2f}
cw3 line3 vss {wire_scale*2f}
cw4 line4 vss {wire_scale*2f}

* Sampler tree
xtree line4 out vdd vss delay_inverter
.ends clock_buffer
