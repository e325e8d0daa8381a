* Deskew stage
.subckt deskew_stage in out u0 u1 u2 u3 u4 u5 u6 u7 vdd vss

* Input inverter
* 2 um: about 5 fF on the previous RC node, against 38 fF of units
xm1 sense in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 4.4 um: trip point at mid-rail, because the slow RC edges turn any offset into rise and fall skew
xm2 sense in vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1

* Predriver
* A third inverter makes the stage invert, so consecutive RC nodes alternate in polarity and
* the input inverters' trip-point errors under NMOS against PMOS skew cancel in pairs.
* 4 um: fanout of about 3 into the driver gates
xm3 gate sense vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* 8.8 um: the input inverter's ratio, for equal rise and fall at typical
xm4 gate sense vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=2

* Driver
* 12 um: about 150 ohm while switching, under a tenth of the series resistor
xm5 drive gate vss vss sg13_lv_nmos w=12u l=0.13u ng=4
* 24 um: pull-up as strong as the pull-down
xm6 drive gate vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8

* Series resistor
* 1.8 kohm: sets the step with the unit load, so the step tracks rppd and MIM rather than the driver
xr1 drive out vss rppd w=1u l=6.6u

* Switched unit loads
* 1.8 um long MIM, 14.4 um of width in all: 39 fF behind 1.8 kohm, for 215 ps of range at fast.
* The 3.8 fF unit left the range at fast under 200 ps, because a step at slow is 1.75 times one at fast.
* Widths graded 1.63 to 1.93 um in the code's order: the next stage's delay grows less than linearly
* with this node's slew, so equal units gave the first ones the largest steps, 15.3 ps at ss, 1.14 V, -40 C.
* 1 um switches: their on resistance is off the signal path and their drain adds under 1 fF in the off state
xc0 out b0 cap_cmim w=1.63u l=1.8u
xs0 b0 u0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc1 out b1 cap_cmim w=1.69u l=1.8u
xs1 b1 u1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc2 out b2 cap_cmim w=1.75u l=1.8u
xs2 b2 u2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc3 out b3 cap_cmim w=1.8u l=1.8u
xs3 b3 u3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc4 out b4 cap_cmim w=1.84u l=1.8u
xs4 b4 u4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc5 out b5 cap_cmim w=1.88u l=1.8u
xs5 b5 u5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc6 out b6 cap_cmim w=1.91u l=1.8u
xs6 b6 u6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc7 out b7 cap_cmim w=1.93u l=1.8u
xs7 b7 u7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Wire loads
cw1 gate vss {wire_scale*1f}
cw2 drive vss {wire_scale*2f}
cw3 out vss {wire_scale*4f}
.ends deskew_stage
