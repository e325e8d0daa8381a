* Matched delay inverters
.subckt delay_inverter in out vdd vss

* First inverter
* 2 um: about 8.5 fF on the spine or on the data taper, so the leaves add 153 fF to the spine
xm1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 4.4 um: trip point at mid-rail
xm2 mid in vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1

* Second inverter
* 6 um: a lane's 36 fF of sampler, divider and deserialiser clock pins in about 30 ps. At 5 um the data
* path's falling edge into the samplers' inputs came 6.9 ps after its rising edge, at 6 um 2.5 ps.
xm3 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* 11 um: rising edges as fast as the falling ones into the clock pins
xm4 out mid vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4

* Wire loads
cw1 mid vss {wire_scale*1f}
.ends delay_inverter
