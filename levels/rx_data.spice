* RX data path

* Deskew line
* Each stage inverts, so line1 and line3 carry the data inverted. Units go to the two stages of a
* pair in turn (stages 1 and 2 for units 1 to 16, then stages 3 and 4), so that every code loads
* both polarities alike and the RC nodes' rise and fall errors cancel. Stage 4 keeps its last slot off.
.subckt deskew_line in out t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss
xstage1 in line1 t1 t3 t5 t7 t9 t11 t13 t15 vdd vss deskew_stage
xstage2 line1 line2 t2 t4 t6 t8 t10 t12 t14 t16 vdd vss deskew_stage
xstage3 line2 line3 t17 t19 t21 t23 t25 t27 t29 t31 vdd vss deskew_stage
xstage4 line3 out t18 t20 t22 t24 t26 t28 t30 vss vdd vss deskew_stage
cw1 line1 vss {wire_scale*2f}
cw2 line2 vss {wire_scale*2f}
cw3 line3 vss {wire_scale*2f}
cw4 out vss {wire_scale*2f}
.ends deskew_line

.subckt rx_data pad en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 dout vdd vss

* Pad and termination
xpad pad vdd vss pad
xterm pad en vdd vss rx_termination

* Front end
xfront pad en front vdd vss rx_frontend
cw1 front vss {wire_scale*3f}

* Clock gate tap copy
* Each clock front end carries the clock gate synchroniser's tap and its first delay stage. The data
* front end carries the same, so the tap delays both paths alike.
xtap1n tap1 front vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtap1p tap1 front vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=1
xtap2n tap2 tap1 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xtap2p tap2 tap1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
cw3 tap1 vss {wire_scale*1f}

* Deskew line
xline front line4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss deskew_line

* Spine driver copy and sampler drive
* The clock leaf's own cell behind the spine driver's twin, loaded like a leaf: two sampler
* inputs take 29 fF rising and 34 fF falling against a leaf's 36 fF.
xtaper line4 taper vdd vss data_taper
xdelay taper dout vdd vss delay_inverter
cw2 taper vss {wire_scale*2f}
* 7 um: the rest of a leaf's load, which puts both data edges within 1.6 ps of a clock leaf's
xdummy vss dout vss vss sg13_lv_nmos w=7u l=0.13u ng=1
.ends rx_data
