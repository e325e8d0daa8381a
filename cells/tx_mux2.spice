* Serialiser 2:1 mux
.subckt tx_mux2 a b sel selb y vdd vss

* Pass input a while sel is high
* 2.2 um: the stacked pair raises the shared node as fast as the NMOS pair pulls it down
xmpa1 pa a vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
* 2.2 um: stacked with the data PMOS
xmpa2 x selb pa vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
* 1 um: stack strength matched to the PMOS pair
xmna2 x sel na vss sg13_lv_nmos w=1u l=0.13u ng=1
* 1 um: stacked with the select NMOS
xmna1 na a vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Pass input b while sel is low
* 2.2 um: same as input a so both bits see one delay
xmpb1 pb b vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
* 2.2 um: stacked with the data PMOS
xmpb2 x sel pb vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
* 1 um: stack strength matched to the PMOS pair
xmnb2 x selb nb vss sg13_lv_nmos w=1u l=0.13u ng=1
* 1 um: stacked with the select NMOS
xmnb1 nb b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Restore the polarity
* 2.4 um: drives the next stage or the driver's first buffer
xmpo y x vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
* 1.2 um: half the PMOS for a centred trip point
xmno y x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

.ends tx_mux2
