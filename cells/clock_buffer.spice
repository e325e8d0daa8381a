* Clock leg buffer
.subckt clock_buffer in out vdd vss

* Deskew replica at code 16
* The data line's own stages, so that every parasitic of the data path is repeated. Code 16 fills
* stages 1 and 2 and leaves stages 3 and 4 empty, so both polarities carry equal loads as in the data line.
xstage1 in line1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage
xstage2 line1 line2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage
xstage3 line2 line3 vss vss vss vss vss vss vss vss vdd vss deskew_stage
xstage4 line3 line4 vss vss vss vss vss vss vss vss vdd vss deskew_stage

* Spine driver
* Four stages of fanout about 2.5, from a first stage that reads the last RC node as the data
* path's reader does up to the spine's 0.34 pF. Four rather than three keep the leg's polarity,
* so the samplers, the divider and every table see the same edges as before.
* 2 um: the data path's first taper stage, so both RC lines end in the same load
xm1 tap1 line4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 4.4 um: trip point at mid-rail on the slow RC edge
xm2 tap1 line4 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
* 5 um: fanout 2.5
xm3 tap2 tap1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
* 11 um: the stage ratio of 2.2
xm4 tap2 tap1 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4
* 12.5 um: fanout 2.5
xm5 tap3 tap2 vss vss sg13_lv_nmos w=12.5u l=0.13u ng=5
* 27.5 um: the stage ratio
xm6 tap3 tap2 vdd vdd sg13_lv_pmos w=27.5u l=0.13u ng=10
* 32 um: 18 leaf inputs of 8.5 fF and 0.2 pF of spine, fanout 2.6
xm7 out tap3 vss vss sg13_lv_nmos w=32u l=0.13u ng=12
* 70 um: the stage ratio
xm8 out tap3 vdd vdd sg13_lv_pmos w=70u l=0.13u ng=24

* Wire loads
cw1 line1 vss {wire_scale*2f}
cw2 line2 vss {wire_scale*2f}
cw3 line3 vss {wire_scale*2f}
cw4 line4 vss {wire_scale*2f}
cw5 tap1 vss {wire_scale*2f}
cw6 tap2 vss {wire_scale*3f}
cw7 tap3 vss {wire_scale*5f}
.ends clock_buffer
