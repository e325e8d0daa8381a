* Clock leg buffer
.subckt clock_buffer in en out vdd vss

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
* The first stage is the clock gate, a NAND2 with the enable. While en is low it holds tap1 high, so the
* spine sits low and every leaf holds its lane's clock pins low. The data path's copy carries the same
* gate with en tied high, so both paths keep the same gates.
* 2.6 um: the clock input next to tap1, whose stack node the enable device keeps discharged. With 2.6 and
* 5 um the stage's fall and rise stay within 2 ps of the 2 um and 4.4 um inverter's at every corner.
xm1 tap1 line4 stack vss sg13_lv_nmos w=2.6u l=0.13u ng=1
* 8 um: the enable device at the rail, wide so that the stack costs the clock edge little
xm1e stack en vss vss sg13_lv_nmos w=8u l=0.13u ng=1
* 5 um: trip point at mid-rail on the slow RC edge, with the enable devices' drains on tap1
xm2 tap1 line4 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
* 1 um: holds tap1 high while the gate is closed and adds little load to tap1
xm2e tap1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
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
