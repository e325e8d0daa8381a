saulane characterisation, sampler aperture and offset
.include header.spice
.include cells.spice
.include levels/params.spice

* Supplies
vdd vdd 0 {vdd}

* The rest of a lane's pins on a clock leaf
* The divider's and the deserialiser's first clock inverters and the leg's 8 fF of wire, as on ckp in rx_back
.subckt lane_clock_pins ck vdd vss
xm1 divb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 divb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm3 desb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm4 desb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
cw1 ck vss {wire_scale*8f}
cw2 divb vss 2f
cw3 desb vss 2f
.ends lane_clock_pins

* Clock through clock leaves
* A 1 GHz edge with 100 ps ramps through 1 kohm into a leaf for each sampler, each loaded as a lane's
* leg is, gives the samplers the clock edge they see in the lane.
vclock clocksrc 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
rclock clocksrc clockin 1k
xclock clockin ck vdd 0 delay_inverter
xclockpins ck vdd 0 lane_clock_pins
xclock2 clockin ck2 vdd 0 delay_inverter
xclockpins2 ck2 vdd 0 lane_clock_pins

* Offset sampler, fed a slow ramp through 50 ohm
* 32 mV up in 36 ns and back, so successive decisions are 0.9 mV apart
vramp rampsrc 0 pwl(0 {vdd/2-0.016} 2n {vdd/2-0.016} 38n {vdd/2+0.016} 74n {vdd/2-0.016})
rramp rampsrc ramp 50
xoffset ramp ck vdd offp offn vdd 0 sampler
xoffsetlatch offn offp offq offqb vdd 0 sr_latch
coffq offq 0 5f

* Aperture sampler, fed data edges swept across the clock edge, written by the script
* Each cycle has one data edge, rising and falling in turn, at the offset listed in the sources file.
.include char_sampler_sources.spice
rdata datasrc datain 1k
xdata datain din vdd 0 delay_inverter
* 13 fF: the other sampler's input and the wire
cdin din 0 13f
xaperture din ck2 vdd app apn vdd 0 sampler
xaperturelatch apn app apq apqb vdd 0 sr_latch
capq apq 0 5f

.tran 2p @STOP@ 0 10p

.control
set num_threads=1
save v(vdd) v(ck) v(ck2) v(ramp) v(offq) v(din) v(app) v(apn)
echo "char_sampler: transient"
run

let vsupply = -1
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply / 2
let failed = 0

* Offset from the first decision of each sign on the ramp
let trise = -1
let tfall = -1
meas tran trise when v(offq)=half rise=1 from=3n
meas tran tfall when v(offq)=half fall=1 from=39n
if (trise < 0) | (tfall < 0)
  echo "char_sampler: the ramp gave no decision of one sign"
  quit 1
end
let vrise = -1
let vfall = -1
meas tran vrise find v(ramp) at=trise
meas tran vfall find v(ramp) at=tfall
let offset = (vrise + vfall) / 2 - half
echo "offset_v = $&offset"
echo "offset_up_v = $&vrise"
echo "offset_down_v = $&vfall"

* Decision and regeneration time of every swept cycle
* The regeneration time runs from the clock crossing to the outputs parting by half the supply.
let split = abs(v(app) - v(apn))
let parted = v(app) - v(apn)
let cycle = 1
while cycle <= @CYCLES@
  let tclock = -1
  let tdata = -1
  let tsplit = -1
  meas tran tclock when v(ck2)=half rise=$&cycle
  let tlook = tclock - 300p
  meas tran tdata when v(din)=half cross=1 td=$&tlook
  meas tran tsplit when split=half rise=1 td=$&tclock
  if (tclock < 0) | (tdata < 0) | (tsplit < 0)
    let failed = failed + 1
    break
  end
  let tread = tsplit + 50p
  let vread = 0
  meas tran vread find parted at=$&tread
  let decision = 0
  if vread > 0
    let decision = 1
  end
  let skew = tdata - tclock
  let regeneration = tsplit - tclock
  echo "cycle $&cycle $&skew $&decision $&regeneration"
  let cycle = cycle + 1
end
if failed > 0
  echo "char_sampler: a swept cycle gave no decision"
  quit 1
end
echo "char_sampler: done"
.endc
.end
