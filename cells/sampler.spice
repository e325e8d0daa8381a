* StrongARM sampler
.subckt sampler din ck en outp outn vdd vss

* reference at half the supply
* 200 squares of rppd each: 52 kohm, 12 uA from the supply
xr1 vdd vref vss rppd w=0.5u l=100u
xr2 vref foot vss rppd w=0.5u l=100u
* 16 um: about 40 ohm on, 0.25 mV of reference shift
* The switch sits in the lower leg alone, so its drop raises the reference. At 4 um it added
* 1 mV to the reference and 1.5 mV to the offset at typical.
xm11 foot en vss vss sg13_lv_nmos w=16u l=0.13u ng=8
* 150 fF: kickback through the pair's gate charge moves the reference with the last decisions.
* Both 37 fF and 380 fF widened the band of alternating decisions to 5 mV or more.
xc1 vref vss cap_cmim w=10u l=10u

* tail
* 12 um: pulls the tail node down early in the clock edge. Against 4 um it brings the decision
* 17 ps (rising data) and 9 ps (falling data) closer to the clock crossing at typical, and the clock
* input of the cell grows from 11.6 to 22.0 fF.
xm0 tail ck vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* input pair
* 6 um x 0.26 um: 4.4 mV sigma of pair offset
xm1 xn din tail vss sg13_lv_nmos w=6u l=0.26u ng=3
xm2 xp vref tail vss sg13_lv_nmos w=6u l=0.26u ng=3

* regenerative latch
* 3 um x 0.26 um: three times the first cut's area. The latch set most of the offset at 2 um x 0.13 um,
* so area goes here rather than into the input pair, whose extra gate charge would kick the reference further.
* 4 um held a later decision, because the gates and sources load the nodes that the vref side discharges.
xm3 latchn latchp xn vss sg13_lv_nmos w=3u l=0.26u ng=2
xm4 latchp latchn xp vss sg13_lv_nmos w=3u l=0.26u ng=2
* 1 um x 0.26 um: twice the first cut's area, still restores the high side in the half period
xm5 latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1
xm6 latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1

* reset while the clock is low
* 1 um: both sides back to the rail well inside the half period
* At 0.5 um the latch nodes were not yet reset at slow and the decisions showed 24 mV of hysteresis.
xm7 latchn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm8 latchp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.3 um: clears the memory of the pair drains with less load on the nodes and on the clock
xm9 xn ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm10 xp ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output buffers
* Buffer both sides because the SR latch input capacitance follows its stored state,
* which gave 13 mV of hysteresis when the latch loaded the regenerative nodes directly.
* 0.5 um: a light load that is equal on both sides
xm12 bufn latchn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm13 bufn latchn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm14 bufp latchp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm15 bufp latchp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 2 um: drives the SR latch and its wire in 30 ps
xm16 outn bufn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm17 outn bufn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xm18 outp bufp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm19 outp bufp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* wire loads
cw1 outp vss {wire_scale*2f}
cw2 outn vss {wire_scale*2f}
cw3 vref vss {wire_scale*3f}
cw4 latchp vss {wire_scale*1f}
cw5 latchn vss {wire_scale*1f}
.ends sampler
