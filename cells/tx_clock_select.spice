* Clock select
.subckt tx_clock_select c0 c90 train y yb vdd vss

* Invert the mode input
* 0.5 um: static mode input
xmpt trainb train vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.3 um: static mode input
xmnt trainb train vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Gate the 0 degree clock
* 1.5 um: same NAND for both phases so the two paths match
xmp0a n0 c0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* 1.5 um: parallel PMOS of the NAND
xmp0b n0 trainb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* 1.5 um: stacked NMOS, clock device at the output
xmn0a n0 c0 s0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 1.5 um: stacked NMOS, mode device at the rail
xmn0b s0 trainb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* Gate the 90 degree clock
* 1.5 um: copy of the 0 degree NAND
xmp9a n90 c90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* 1.5 um: parallel PMOS of the NAND
xmp9b n90 train vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* 1.5 um: stacked NMOS, clock device at the output
xmn9a n90 c90 s90 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 1.5 um: stacked NMOS, mode device at the rail
xmn9b s90 train vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* Merge the two phases
* 3 um: drives the two output branches
xmpya s n0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* 3 um: parallel PMOS of the NAND
xmpyb s n90 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* Split the NMOS stack in two with the inputs swapped, so the 0 and 90 degree paths see the same
* stack position and the mission data and the training clock get the same delay.
* 1.5 um: half stack, 0 degree on top
xmnya s n0 sy1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 1.5 um: half stack
xmnyb sy1 n90 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 1.5 um: half stack, 90 degree on top
xmnyc s n90 sy2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 1.5 um: half stack
xmnyd sy2 n0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* Make the true output through two inverters
* 2 um: inner inverter, its delay is matched by the pass gate below
xmpi1 sb s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1 um: half the PMOS
xmni1 sb s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 3 um: drives the select of one mux and one latch
xmpo1 y sb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* 1.5 um: half the PMOS
xmno1 y sb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* Make the complement through a pass gate and one inverter
* The always-on pass gate stands in for the inner inverter, so y and yb cross within a few ps. A plain
* inverter on y would put a gate delay of skew between them and make the mux edges pattern dependent.
* 0.6 um: pass gate NMOS, sized with its PMOS to one inverter delay
xmnpass sd vdd s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 1.5 um: pass gate PMOS, 1 ps of skew left at typical
xmppass sd vss s vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* 3 um: same drive as the true output
xmpo2 yb sd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* 1.5 um: half the PMOS
xmno2 yb sd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends tx_clock_select
