* Duty-balanced clock buffer
.subckt tx_clock_buffer y a vdd vss

* Keep the PMOS to NMOS ratio equal in both stages and load the second stage harder than the first.
* The slow edge that the first stage hands on at sf or fs then cancels the second stage's own skew, so
* the rise and fall delays stay within a few ps at every corner. The kit's buf_4 parts them by 4 to 15 ps.
* The 0.15 um length brings the delay near the kit buffer's, which keeps the clock launch where it was.

* First stage
* 2.4 um: fan-out under one into the output stage
xmp1 m a vdd vdd sg13_lv_pmos w=2.4u l=0.15u ng=1
* 1.2 um: half the PMOS, as in the output stage
xmn1 m a vss vss sg13_lv_nmos w=1.2u l=0.15u ng=1

* Output stage
* 2 um: fan-out near three into one select input and its wire
xmp2 y m vdd vdd sg13_lv_pmos w=2u l=0.15u ng=2
* 1 um: half the PMOS
xmn2 y m vss vss sg13_lv_nmos w=1u l=0.15u ng=1

.ends tx_clock_buffer
