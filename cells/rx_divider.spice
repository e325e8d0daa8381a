* Receive clock divider
.subckt rx_divider ck rst clk250 vdd vss

.subckt toggle ck rm rs q vdd vss
* local clock phases
* 0.5 um: one flop's four transmission gates, 15 fF
xm1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm3 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* master, open while the clock is low
* 0.5 um gates: well under 100 ps through the gate at 1 GHz
xm5 m ckb qb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm6 m ckd qb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.5 um inverter: drives the slave gate and its own keeper
xm7 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm8 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* minimum keeper: static hold while the clock is stopped
xm9 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm11 m ckd mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm12 m ckb mf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, open while the clock is high
* same sizes as the master
xm13 s ckd mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm14 s ckb mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 1 um inverter: drives the next stage clock inverter and the buffer
xm15 q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm16 q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm17 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm18 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm19 s ckb sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm20 s ckd sf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* feedback inverter
* 0.5 um: charges the master node without disturbing the slave
xm21 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm22 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reset of the closed latch
* 1 um: three times the 0.3 um keeper, which is all that holds a closed latch's node
xm23 m rm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm24 s rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends toggle

* two toggle stages, 500 and 250 MHz
* Reset is released while the forwarded clock is parked low, so every lane's divider starts in one state.
* With ck low the first stage's slave is closed and is cleared, which sets clk500 high;
* that closes the second stage's master, which is cleared in turn.
xdiv1 ck vss rst clk500 vdd vss toggle
xdiv2 clk500 rst vss clk250i vdd vss toggle

* clock buffer for the logic
* 1 um then 3 um: 40 ps edges into 60 fF of flops, bridge and wire
xm1 clk250b clk250i vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 clk250b clk250i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm3 clk250 clk250b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm4 clk250 clk250b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* wire loads
cw1 clk500 vss {wire_scale*3f}
cw2 clk250i vss {wire_scale*2f}
cw3 clk250 vss {wire_scale*10f}
.ends rx_divider
