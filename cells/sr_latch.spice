* NAND SR latch
.subckt sr_latch s_b r_b q qb vdd vss

* set side, q = nand(s_b, qb)
* 2 um series pair: the two-gate reset path in about 100 ps
xm1 q s_b n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2 n1 qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 1.5 um: rising edge matched to the series pull-down
xm3 q s_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm4 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* reset side, qb = nand(r_b, q)
* same sizes as the set side to keep the two loads on the sampler equal
xm5 qb r_b n2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm6 n2 q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm7 qb r_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm8 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* wire loads
cw1 q vss {wire_scale*2f}
cw2 qb vss {wire_scale*2f}
.ends sr_latch
