* Matched delay inverters
.subckt delay_inverter in out vdd vss

* First inverter
* 2 um: the deskew input inverter, so the last RC stage steps like the others
xm1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 4.4 um: trip point at mid-rail, because the slow RC edges turn any offset into rise and fall skew
xm2 mid in vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1

* Second inverter
* 3 um: 20 fF of sampler inputs and wire in about 25 ps
xm3 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* 6 um: rise as fast as fall
xm4 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* Wire loads
cw1 mid vss {wire_scale*1f}
.ends delay_inverter
