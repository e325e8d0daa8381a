* Impedance calibration replica
.subckt zcal_replica zq mid ck en pulldown swap pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 comp vdd vss

* Phase enables
xinvphase pulldown_b pulldown vdd vss zcal_replica_inv
xnanda upa_b en pulldown_b vdd vss zcal_replica_nand
xinva upa upa_b vdd vss zcal_replica_inv
xnandb upb_b en pulldown vdd vss zcal_replica_nand
xinvb upb upb_b vdd vss zcal_replica_inv

* Pull-up against zq
* Every weight is a tenth of the driver's, so the replica is 300 ohm where the driver is 30 ohm.
* The units copy the driver leg's output stage at a tenth of its width, because tx_driver_leg
* can't be scaled below one unit.
xgam gam upa vdd vss zcal_replica_inv
xga0 ga0 pu0 upa vdd vss zcal_replica_nand
xga1 ga1 pu1 upa vdd vss zcal_replica_nand
xga2 ga2 pu2 upa vdd vss zcal_replica_nand
xga3 ga3 pu3 upa vdd vss zcal_replica_nand
xga4 ga4 pu4 upa vdd vss zcal_replica_nand
* 34 main units: 27.2 um in 6.8 um fingers
xmam ram gam vdd vdd sg13_lv_pmos w=27.2u l=0.13u ng=4
xram ram zq vss rppd w=3.4u l=4.4u
* binary units 1 to 16 at 0.8 um a unit
xma0 ra0 ga0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xra0 ra0 zq vss zcal_replica_r1
xma1 ra1 ga1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xra1 ra1 zq vss zcal_replica_r2
xma2 ra2 ga2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
xra2 ra2 zq vss zcal_replica_r4
xma3 ra3 ga3 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1
xra3 ra3 zq vss rppd w=0.8u l=4.4u
xma4 ra4 ga4 vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=2
xra4 ra4 zq vss rppd w=1.6u l=4.4u

* Pull-up against the pull-down
* Same leg as above at the calibrated code
xgbm gbm upb vdd vss zcal_replica_inv
xgb0 gb0 pu0 upb vdd vss zcal_replica_nand
xgb1 gb1 pu1 upb vdd vss zcal_replica_nand
xgb2 gb2 pu2 upb vdd vss zcal_replica_nand
xgb3 gb3 pu3 upb vdd vss zcal_replica_nand
xgb4 gb4 pu4 upb vdd vss zcal_replica_nand
xmbm rbm gbm vdd vdd sg13_lv_pmos w=27.2u l=0.13u ng=4
xrbm rbm mid vss rppd w=3.4u l=4.4u
xmb0 rb0 gb0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xrb0 rb0 mid vss zcal_replica_r1
xmb1 rb1 gb1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xrb1 rb1 mid vss zcal_replica_r2
xmb2 rb2 gb2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
xrb2 rb2 mid vss zcal_replica_r4
xmb3 rb3 gb3 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1
xrb3 rb3 mid vss rppd w=0.8u l=4.4u
xmb4 rb4 gb4 vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=2
xrb4 rb4 mid vss rppd w=1.6u l=4.4u

* Pull-down
* NMOS at a tenth of the driver's 3 um a unit
xndm gdm upb vdd vss zcal_replica_buf
xnd0 gd0 pd0 upb vdd vss zcal_replica_and
xnd1 gd1 pd1 upb vdd vss zcal_replica_and
xnd2 gd2 pd2 upb vdd vss zcal_replica_and
xnd3 gd3 pd3 upb vdd vss zcal_replica_and
xnd4 gd4 pd4 upb vdd vss zcal_replica_and
* 34 main units: 10.2 um in 2.55 um fingers
xmdm rdm gdm vss vss sg13_lv_nmos w=10.2u l=0.13u ng=4
xrdm mid rdm vss rppd w=3.4u l=4.4u
xmd0 rd0 gd0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrd0 mid rd0 vss zcal_replica_r1
xmd1 rd1 gd1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xrd1 mid rd1 vss zcal_replica_r2
xmd2 rd2 gd2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xrd2 mid rd2 vss zcal_replica_r4
xmd3 rd3 gd3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xrd3 mid rd3 vss rppd w=0.8u l=4.4u
xmd4 rd4 gd4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2
xrd4 mid rd4 vss rppd w=1.6u l=4.4u

* Reference at half the supply
* 200 squares of rppd each, as in the sampler
xrr1 vdd vref vss rppd w=0.5u l=100u
xrr2 vref foot vss rppd w=0.5u l=100u
* 16 um: 75 ohm on, 0.4 mV of reference shift
xmref foot en vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* 150 fF: holds the reference against the comparator's kickback
xcref vref vss cap_cmim w=10u l=10u

* Select the node of the phase
xtnode1 zq node pulldown_b pulldown vdd vss zcal_replica_tgate
xtnode2 mid node pulldown pulldown_b vdd vss zcal_replica_tgate

* Match the node's source to the reference's
* The reference recovers from each kick of the input pair through 26 kohm, and the swap can't cancel
* what depends on the source rather than the comparator side. The same RC on the node leaves the
* kick common to both inputs. Without it the reference read 11.8 mV high at typical.
xrnode node node_filtered vss rppd w=0.5u l=50u
xcnode node_filtered vss cap_cmim w=10u l=10u

* Swap the comparator inputs
xinvswap swap_b swap vdd vss zcal_replica_inv
xtplus1 node_filtered plus swap_b swap vdd vss zcal_replica_tgate
xtplus2 vref plus swap swap_b vdd vss zcal_replica_tgate
xtminus1 vref minus swap_b swap vdd vss zcal_replica_tgate
xtminus2 node_filtered minus swap swap_b vdd vss zcal_replica_tgate

* Comparator tail
* 4 um: splits the latch within 100 ps
xm0 tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* Comparator input pair
* 6 um x 0.26 um: 4.4 mV sigma, cancelled by the swapped search
xm1 xn plus tail vss sg13_lv_nmos w=6u l=0.26u ng=3
xm2 xp minus tail vss sg13_lv_nmos w=6u l=0.26u ng=3

* Regenerative latch
xm3 latchn latchp xn vss sg13_lv_nmos w=2u l=0.13u ng=1
xm4 latchp latchn xp vss sg13_lv_nmos w=2u l=0.13u ng=1
xm5 latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm6 latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Reset while the clock is low
xm7 latchn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm8 latchp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm9 xn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10 xp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Buffer both latch sides
* Equal loads on the two sides, so the SR latch's state does not add hysteresis
xbn plus_won latchn vdd vss zcal_replica_inv
xbp minus_won latchp vdd vss zcal_replica_inv

* Hold the decision for the word clock
xs1 q minus_won qb vdd vss zcal_replica_nor
xs2 qb plus_won q vdd vss zcal_replica_nor
xout comp qb vdd vss zcal_replica_inv

* Wire loads
cw1 node vss {wire_scale*5f}
cw2 plus vss {wire_scale*3f}
cw3 minus vss {wire_scale*3f}
cw4 latchp vss {wire_scale*1f}
cw5 latchn vss {wire_scale*1f}
cw6 mid vss {wire_scale*10f}
cw7 comp vss {wire_scale*5f}
.ends zcal_replica

* Tenth-size resistors of the legs
* A string of n rppd, each n/10 of the driver unit's width at its length, is ten times the unit's
* resistance, heads included. Weights 1, 2 and 4 use strings to stay above the minimum width.
.subckt zcal_replica_r4 a b vss
xr1 a n1 vss rppd w=0.8u l=4.4u
xr2 n1 b vss rppd w=0.8u l=4.4u
.ends zcal_replica_r4

.subckt zcal_replica_r2 a b vss
xr1 a n1 vss rppd w=0.6u l=4.4u
xr2 n1 n2 vss rppd w=0.6u l=4.4u
xr3 n2 b vss rppd w=0.6u l=4.4u
.ends zcal_replica_r2

.subckt zcal_replica_r1 a b vss
xr1 a n1 vss rppd w=0.5u l=4.4u
xr2 n1 n2 vss rppd w=0.5u l=4.4u
xr3 n2 n3 vss rppd w=0.5u l=4.4u
xr4 n3 n4 vss rppd w=0.5u l=4.4u
xr5 n4 b vss rppd w=0.5u l=4.4u
.ends zcal_replica_r1

* Static gates of the replica
* Minimum sizes: every input is a static code or phase.
.subckt zcal_replica_inv y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends zcal_replica_inv

.subckt zcal_replica_buf y a vdd vss
xi1 ab a vdd vss zcal_replica_inv
xi2 y ab vdd vss zcal_replica_inv
.ends zcal_replica_buf

.subckt zcal_replica_nand y a b vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmna y a ns vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmnb ns b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends zcal_replica_nand

.subckt zcal_replica_and y a b vdd vss
xn1 yb a b vdd vss zcal_replica_nand
xi1 y yb vdd vss zcal_replica_inv
.ends zcal_replica_and

* SR latch half, sized so a 1 um inverter sets it
.subckt zcal_replica_nor y a b vdd vss
xmpa ps a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmpb y b ps vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmna y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmnb y b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends zcal_replica_nor

* Transmission gate, on with en high
* 2 um NMOS, 4 um PMOS: passes the node within a word clock, little charge injection
.subckt zcal_replica_tgate a b en en_b vdd vss
xmn a en b vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp a en_b b vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends zcal_replica_tgate
