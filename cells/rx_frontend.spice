* RX front end
.subckt rx_frontend in en out vdd vss

* Input inverter
* The pad drives the gates straight, so there is no input RC to remember the pad's last level.
* Its trip point is the threshold. Both lengths are above minimum for matching, and 0.2 um against
* 0.15 um keeps the trip point within 1.5 mV of the termination's mid-rail at typical, slow and fast.
* 6 um x 0.2 um: the width sets the edge's delay spread against the pad's starting level (0.13 ps a mV
* here, 0.15 at 4 um) and the threshold sigma
xm1 amp in foot vss sg13_lv_nmos w=6u l=0.2u ng=2
* 17.4 um x 0.15 um: 2.9 times the NMOS, which puts the trip point on the mid-rail
xm2 amp in vdd vdd sg13_lv_pmos w=17.4u l=0.15u ng=6
* 24 um: power-down foot, four times the NMOS so that it moves the trip point little
xm3 foot en vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* Idle clamp
* 0.5 um: holds the input inverter's output high in idle, so the output stays low and draws nothing
xm4 amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Output inverter
* 1.25 um: sets the data path's fall against its rise at the sampler, which 1.5 um left 9 to 14 ps early
xm5 out amp vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1
* 3.3 um: about 1.5 times the first deskew stage's input, for the fastest pair of stages
xm6 out amp vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
cw1 amp vss {wire_scale*1f}
.ends rx_frontend
