* Lane clock pin load
.subckt clock_load in vdd vss

* Gate loads
* 14 um: the sampler tail's 12 um with the deserialiser and divider NMOS gates
xmn vss in vss vss sg13_lv_nmos w=14u l=0.13u ng=7
* 3.2 um: the sampler's four reset PMOS
xmp vdd in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2

* Switching clock inverter
* 0.8 um: the divider's and deserialiser's first clock inverters, with their Miller charge
xm1 local in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm2 local in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* Wire loads
cw1 in vss {wire_scale*8f}
cw2 local vss {wire_scale*2f}
.ends clock_load
