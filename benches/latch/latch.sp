SR latch decisions behind the samplers
.include header.spice
.include cells.spice
.include levels/params.spice
.include data_pattern.spice

* Supply
vsupply vdd 0 {vdd}

* PRBS7 at 2 Gb/s and both clock legs through 50 ohm, each leg's edge in the middle of its bits
rdata datagen din 50
vckp ckpgen 0 pulse(0 {vdd} 0.45n 30p 30p 470p 1n)
vckn ckngen 0 pulse({vdd} 0 0.45n 30p 30p 470p 1n)
rckp ckpgen ckp 50
rckn ckngen ckn 50

* Samplers into the SR latches, as in the back end, with its wire estimates
xse din ckp vdd evenp evenn vdd 0 sampler
xso din ckn vdd oddp oddn vdd 0 sampler
xle evenn evenp even evenb vdd 0 sr_latch
xlo oddn oddp odd oddb vdd 0 sr_latch
cwdin din 0 {wire_scale*5f}
cweven even 0 {wire_scale*4f}
cwodd odd 0 {wire_scale*4f}
cwevenb evenb 0 {wire_scale*1f}
cwoddb oddb 0 {wire_scale*1f}

* The deserialiser's first stage on each latch output
* A copy of its retime latch's input: local clock phases, transmission gate and master inverter.
* Both the retime latch on even and the first flop on odd take data while ckn is high.
.subckt deserializer_input d ck vdd vss
xm1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm3 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm5 m ckd d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm6 m ckb d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm7 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm8 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends deserializer_input
xdeserialeven even ckn vdd 0 deserializer_input
xdeserialodd odd ckn vdd 0 deserializer_input

.tran 1p 45n 0 5p

.control
set num_threads=1
run
echo "latch: transient done"
wrdata latch.txt v(ckpgen) v(datagen) v(even) v(ckngen) v(odd)

* Read the supply
let vdd_seen = -1
meas tran vdd_seen avg v(vdd) from=1n to=2n
if vdd_seen < 0.5
  echo "latch: no supply on vdd"
  quit 1
end
let half = vdd_seen/2
echo "vdd_seen = $&vdd_seen"

* Time the even latch's first set and reset after 10 ns from the sampler output that made them
let t_set_q = -1
let t_set = -1
let t_reset_q = -1
let t_reset = -1
let t_clock = -1
meas tran t_set_q when v(even)=$&half rise=1 from=10n
meas tran t_reset_q when v(even)=$&half fall=1 from=10n
if t_set_q < 0 | t_reset_q < 0
  echo "latch: the even latch neither set nor reset after 10 ns"
  quit 1
end
let window = t_set_q - 500p
meas tran t_set when v(evenn)=$&half fall=last from=$&window to=$&t_set_q
meas tran t_clock when v(ckp)=$&half rise=last from=$&window to=$&t_set_q
let window = t_reset_q - 500p
meas tran t_reset when v(evenp)=$&half fall=last from=$&window to=$&t_reset_q
if t_set < 0 | t_reset < 0 | t_clock < 0
  echo "latch: no sampler output or clock edge within 500 ps before the latch moved"
  quit 1
end
let set_to_q = (t_set_q - t_set)*1e12
let reset_to_q = (t_reset_q - t_reset)*1e12
let clock_to_q = (t_set_q - t_clock)*1e12
echo "set_to_q_ps = $&set_to_q"
echo "reset_to_q_ps = $&reset_to_q"
echo "clock_to_q_ps = $&clock_to_q"
.endc
.end
