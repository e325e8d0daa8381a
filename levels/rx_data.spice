* RX data path
.subckt rx_data pad en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 dout vdd vss

* Pad and termination
xpad pad vdd vss pad
xterm pad en vdd vss rx_termination

* Front end
xfront pad en front vdd vss rx_frontend
cw1 front vss {wire_scale*3f}

* Deskew line
* The first stage keeps its last unit off so that the 31 units fill in order, one per code step.
xstage1 front line1 t1 t2 t3 t4 t5 t6 t7 vss vdd vss deskew_stage
xstage2 line1 line2 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss deskew_stage
xstage3 line2 line3 t16 t17 t18 t19 t20 t21 t22 t23 vdd vss deskew_stage
xstage4 line3 line4 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss deskew_stage
cw2 line1 vss {wire_scale*2f}
cw3 line2 vss {wire_scale*2f}
cw4 line3 vss {wire_scale*2f}
cw5 line4 vss {wire_scale*2f}

* Sampler drive
xdelay line4 dout vdd vss delay_inverter
.ends rx_data
