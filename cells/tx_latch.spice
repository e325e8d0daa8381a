* Serialiser latch
.subckt tx_latch d clk clkb q vdd vss

* Sample while clk is high
* 1 um: passes a bit in about 25 ps into the output inverter
xmp1 pi d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 1 um: stacked with the data PMOS
xmp2 x clkb pi vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.6 um: stack strength matched to the PMOS pair
xmn2 x clk ni vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 0.6 um: stacked with the clock NMOS
xmn1 ni d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* Drive the output
* 1.2 um: drives one mux input and a little wire
xmp3 q x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* 0.6 um: half the PMOS for a centred trip point
xmn3 q x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* Hold while clk is low
* 0.3 um: weak, only holds the node against leakage
xmp4 pk q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: weak keeper stack
xmp5 x clk pk vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: weak keeper stack
xmn5 x clkb nk vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3 um: weak keeper stack
xmn4 nk q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends tx_latch
