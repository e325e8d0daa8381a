* Data path copy of the spine driver
.subckt data_taper in out vdd vss

* Stages
* The spine driver's four stages at its first stage's size. Each stage carries a dummy that brings its
* load to the spine stage's fanout of 2.5, so each gate delay follows its twin over supply and temperature.
* The spine driver's first stage is the clock gate's NAND2, so the copy has the same NAND2 with its
* enable tied high.
* 2.6 um: the spine driver's first stage, the reader of the last RC node
xm1 tap1 in stack vss sg13_lv_nmos w=2.6u l=0.13u ng=1
* 8 um: the enable device, always on
xm1e stack vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=1
* 5 um: trip point at mid-rail on the slow RC edge
xm2 tap1 in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
* 1 um: the enable's pull-up, always off, for its drain load on tap1
xm2e tap1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 2 um: unit stages from here on
xm3 tap2 tap1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 4.4 um: the stage ratio
xm4 tap2 tap1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
xm5 tap3 tap2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm6 tap3 tap2 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
xm7 out tap3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm8 out tap3 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1

* Dummy loads
* 1.5 um and 3.3 um inverters with open outputs, three quarters of a unit rather than the one and a half
* units of gate that the next spine stage adds: an open output swings at once, which doubles the dummy's
* Miller charge. With 3 um the copy ran 37 ps behind the spine driver at typical, with 1.5 um within 1 ps.
xd1n dum1 tap1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xd1p dum1 tap1 vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
xd2n dum2 tap2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xd2p dum2 tap2 vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
xd3n dum3 tap3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xd3p dum3 tap3 vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
* 2.8 um square MIM, 11.6 fF: the spine wire's share of the last stage's load, since the leaf
* input on out stands for the leaves' share
xd4 out vss cap_cmim w=2.8u l=2.8u

* Wire loads
cw1 tap1 vss {wire_scale*2f}
cw2 tap2 vss {wire_scale*2f}
cw3 tap3 vss {wire_scale*2f}
.ends data_taper
