* StrongARM sampler
.subckt sampler din ck en outp outn vdd vss

* reference at half the supply
* 200 squares of rppd each: 52 kohm, 12 uA from the supply
xr1 vdd vref vss rppd w=0.5u l=100u
xr2 vref foot vss rppd w=0.5u l=100u
* 4 um: 0.3 kohm on, under 2 mV of reference shift
xm11 foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* 150 fF: kickback through the pair's gate charge moves the reference with the last decisions.
* Both 37 fF and 380 fF widened the band of alternating decisions to 5 mV or more.
xc1 vref vss cap_cmim w=10u l=10u

* tail
* 4 um: 0.3 mA peak, latch nodes split within 100 ps
xm0 tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* input pair
* 6 um x 0.26 um: 4.4 mV sigma of pair offset
xm1 xn din tail vss sg13_lv_nmos w=6u l=0.26u ng=3
xm2 xp vref tail vss sg13_lv_nmos w=6u l=0.26u ng=3

* regenerative latch
* 4 um x 0.26 um: four times the first cut's area, 5.4 mV sigma between the pair.
* The latch set most of the offset at 2 um x 0.13 um, so area goes here rather than into the input pair,
* whose extra gate charge would kick the reference further. It costs about 50 ps of decision time.
xm3 latchn latchp xn vss sg13_lv_nmos w=4u l=0.26u ng=2
xm4 latchp latchn xp vss sg13_lv_nmos w=4u l=0.26u ng=2
* 2 um x 0.26 um: four times the area, 4.3 mV sigma between the pair, still restores the high side in the half period
xm5 latchn latchp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xm6 latchp latchn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1

* reset while the clock is low
* 1 um: both sides back to the rail well inside the half period
xm7 latchn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm8 latchp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5 um: clears the memory of the pair drains
xm9 xn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10 xp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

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
