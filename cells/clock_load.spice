* Lane clock pin load
.subckt clock_load in vdd vss

* Gate loads
* 16.5 um: the sampler tail's 12 um with the divider's and deserialiser's NMOS gates and their Miller charge
xmn vss in vss vss sg13_lv_nmos w=16.5u l=0.13u ng=8
* 4.5 um: the sampler's reset PMOS with the divider's and deserialiser's PMOS gates
xmp vdd in vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2

* Wire loads
cw1 in vss {wire_scale*8f}
.ends clock_load
