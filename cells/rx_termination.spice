* RX pad termination
.subckt rx_termination pad en vdd vss

* Enable inverter
* 1 um: the switch gates take nanoseconds, which idle entry allows
xm1 enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2 um: matches the NMOS pull-down
xm2 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Pull-up leg
* 160 um: about 12 ohm, an eighth of the leg
xm3 top enb vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32
* 4 um x 48 um: 88 ohm, 1.5 mA per um of width at 6 mA
xr1 top pad vss rsil w=4u l=49u

* Pull-down leg
* 60 um: about 12 ohm, an eighth of the leg
xm4 bottom en vss vss sg13_lv_nmos w=60u l=0.13u ng=12
* 4 um x 48 um: 88 ohm, as the pull-up
xr2 bottom pad vss rsil w=4u l=49u
.ends rx_termination
