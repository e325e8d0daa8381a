* Clock divider
.subckt tx_divider clk c500 c500b c250 c250b c125 c125b vdd vss

* Buffer the input clock
* The two inverters here keep the 1 GHz mux inputs changing at least 80 ps after its select falls at
* the fast corner, which is the hold side of the last stage's latch.
* 2 um: first inverter, light load on the slice clock
xmb1 ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1 um: half the PMOS
xmb2 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 4 um: drives the eight clock gates of the first stage
xmb3 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* 2 um: half the PMOS
xmb4 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Divide to 500 MHz on the falling edge
* 1 um: master input, settles within a quarter of the fastest period
xm11 m1p s1q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 1 um: stacked clock PMOS
xm12 m1x ckb m1p vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.6 um: stack strength matched to the PMOS pair
xm13 m1x ck m1n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 0.6 um: stacked data NMOS
xm14 m1n s1q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 1 um: master output inverter
xm15 m1q m1x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5 um: half the PMOS
xm16 m1q m1x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.3 um: weak master keeper, holds the state with the clock stopped
xm17 m1kp m1q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm18 m1x ck m1kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm19 m1x ckb m1kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm110 m1kn m1q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 2 um: slave input, open while the clock is low, sets the clock to output delay
xm111 s1p m1x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 2 um: stacked clock PMOS
xm112 s1x ck s1p vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1.2 um: stack strength matched to the PMOS pair
xm113 s1x ckb s1n vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* 1.2 um: stacked data NMOS
xm114 s1n m1x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* 2 um: slave output inverter, feeds the master back and the true output
xm115 s1q s1x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1 um: half the PMOS
xm116 s1q s1x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.3 um: weak slave keeper
xm117 s1kp s1q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm118 s1x ckb s1kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm119 s1x ck s1kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm120 s1kn s1q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 3 um: drives c500 into the serialiser and the next stage
xm121 c500 s1q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* 1.5 um: half the PMOS
xm122 c500 s1q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 3 um: complement output with the same drive
xm123 c500b s1x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* 1.5 um: half the PMOS
xm124 c500b s1x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* Divide to 250 MHz
* 1 um: master input, settles within a quarter of the fastest period
xm21 m2p s2q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 1 um: stacked clock PMOS
xm22 m2x c500b m2p vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.6 um: stack strength matched to the PMOS pair
xm23 m2x c500 m2n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 0.6 um: stacked data NMOS
xm24 m2n s2q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 1 um: master output inverter
xm25 m2q m2x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5 um: half the PMOS
xm26 m2q m2x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.3 um: weak master keeper, holds the state with the clock stopped
xm27 m2kp m2q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm28 m2x c500 m2kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm29 m2x c500b m2kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm210 m2kn m2q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 2 um: slave input, open while the clock is low, sets the clock to output delay
xm211 s2p m2x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 2 um: stacked clock PMOS
xm212 s2x c500 s2p vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1.2 um: stack strength matched to the PMOS pair
xm213 s2x c500b s2n vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* 1.2 um: stacked data NMOS
xm214 s2n m2x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* 2 um: slave output inverter, feeds the master back and the true output
xm215 s2q s2x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1 um: half the PMOS
xm216 s2q s2x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.3 um: weak slave keeper
xm217 s2kp s2q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm218 s2x c500b s2kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm219 s2x c500 s2kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm220 s2kn s2q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 4 um: drives the first mux rank, its latches and the input flops
xm221 c250 s2q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* 2 um: half the PMOS
xm222 c250 s2q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 4 um: complement output with the same drive
xm223 c250b s2x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* 2 um: half the PMOS
xm224 c250b s2x vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Divide to 125 MHz
* 1 um: master input, settles within a quarter of the fastest period
xm31 m3p s3q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 1 um: stacked clock PMOS
xm32 m3x c250b m3p vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.6 um: stack strength matched to the PMOS pair
xm33 m3x c250 m3n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 0.6 um: stacked data NMOS
xm34 m3n s3q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* 1 um: master output inverter
xm35 m3q m3x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5 um: half the PMOS
xm36 m3q m3x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.3 um: weak master keeper, holds the state with the clock stopped
xm37 m3kp m3q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm38 m3x c250 m3kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm39 m3x c250b m3kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm310 m3kn m3q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 2 um: slave input, open while the clock is low, sets the clock to output delay
xm311 s3p m3x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 2 um: stacked clock PMOS
xm312 s3x c250 s3p vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1.2 um: stack strength matched to the PMOS pair
xm313 s3x c250b s3n vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* 1.2 um: stacked data NMOS
xm314 s3n m3x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* 2 um: slave output inverter, feeds the master back and the true output
xm315 s3q s3x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1 um: half the PMOS
xm316 s3q s3x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.3 um: weak slave keeper
xm317 s3kp s3q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm318 s3x c250b s3kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm319 s3x c250 s3kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3 um: keeper stack
xm320 s3kn s3q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 1 um: drives the logic clock buffer
xm321 c125 s3q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5 um: half the PMOS
xm322 c125 s3q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 1 um: complement output with the same drive
xm323 c125b s3x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5 um: half the PMOS
xm324 c125b s3x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends tx_divider
