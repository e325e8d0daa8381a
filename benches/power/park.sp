Forwarded clock park and release
.include header.spice
.include cells.spice
.include stdcell.spice
.include zcal_codes.spice
.include levels/params.spice
.include levels/tx_driver.spice
.include levels/tx_clock.spice

* Supply
vdd vdd 0 {vdd}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges
vclk0 clk0s 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse(0 {vdd} 0.75n 30p 30p 470p 1n)
rclk90 clk90s clk90 50

* Park and release at four phases of clk90, 240 ps apart
vpark parks 0 pwl(0 0 5.13n 0 5.18n {vdd} 9.37n {vdd} 9.42n 0 13.61n 0 13.66n {vdd} 17.85n {vdd} 17.9n 0)
rpark parks park 1k

* Impedance codes from calibration
vpu0 pu0s 0 {vdd*(pucode-2*floor(pucode/2))}
vpu1 pu1s 0 {vdd*(floor(pucode/2)-2*floor(pucode/4))}
vpu2 pu2s 0 {vdd*(floor(pucode/4)-2*floor(pucode/8))}
vpu3 pu3s 0 {vdd*(floor(pucode/8)-2*floor(pucode/16))}
vpu4 pu4s 0 {vdd*floor(pucode/16)}
vpd0 pd0s 0 {vdd*(pdcode-2*floor(pdcode/2))}
vpd1 pd1s 0 {vdd*(floor(pdcode/2)-2*floor(pdcode/4))}
vpd2 pd2s 0 {vdd*(floor(pdcode/4)-2*floor(pdcode/8))}
vpd3 pd3s 0 {vdd*(floor(pdcode/8)-2*floor(pdcode/16))}
vpd4 pd4s 0 {vdd*floor(pdcode/16)}
rpu0 pu0s pu0 1k
rpu1 pu1s pu1 1k
rpu2 pu2s pu2 1k
rpu3 pu3s pu3 1k
rpu4 pu4s pu4 1k
rpd0 pd0s pd0 1k
rpd1 pd1s pd1 1k
rpd2 pd2s pd2 1k
rpd3 pd3s pd3 1k
rpd4 pd4s pd4 1k

* Clock level
xclock clk0 clk90 park pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp txckn
+ c500 c500b c250 c250b clk250 clk125 vdd 0 tx_clock
cl250 clk250 0 10f
cl125 clk125 0 10f

* Far end, 100 ohm across the pair through a current probe, 125 fF a leg
vprobe txckp termp 0
rterm termp txckn 100
cfp txckp 0 125f
cfn txckn 0 125f

.ic v(xclock.xdiv.m1x)={vdd} v(xclock.xdiv.s1x)=0 v(xclock.xdiv.m2x)={vdd} v(xclock.xdiv.s2x)=0 v(xclock.xdiv.m3x)={vdd} v(xclock.xdiv.s3x)=0

.tran 2p 22n 0 10p

.control
set num_threads=1
echo "park: transient"
run
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2

* Levels and termination current while parked, from 1.5 ns after each park
let apart = abs(v(txckp) - v(txckn))
let legs = (v(txckp) + v(txckn) + apart) / 2
let probe = abs(i(vprobe))
let worst_apart = 0
let worst_level = 0
let worst_current = 0
compose from values 6.7n 15.2n
compose to values 9.3n 17.8n
let window = 0
while window < 2
  let tfrom = from[window]
  let tto = to[window]
  let value = -1
  meas tran value max apart from=$&tfrom to=$&tto
  if value < 0
    echo "park: no level in window $&window"
    quit 1
  end
  let worst_apart = max(worst_apart, value)
  let value = -1
  meas tran value max legs from=$&tfrom to=$&tto
  let worst_level = max(worst_level, value)
  let value = -1
  meas tran value max probe from=$&tfrom to=$&tto
  let worst_current = max(worst_current, value)
  let window = window + 1
end

* Narrowest pulse on either leg from 3 ns on
echo "park: pulse widths"
let narrowest = 1
let pulses = 0
let leg = 0
while leg < 2
  let tlast = -1
  let tnext = 3n
  while tnext < 21.5n
    let tedge = -1
    if leg = 0
      meas tran tedge when v(txckp)=$&half td=$&tnext cross=1
    else
      meas tran tedge when v(txckn)=$&half td=$&tnext cross=1
    end
    if tedge < 0
      break
    end
    if tlast > 0
      let narrowest = min(narrowest, tedge - tlast)
      let pulses = pulses + 1
    end
    let tlast = tedge
    let tnext = tedge + 5p
  end
  let leg = leg + 1
end
if pulses < 20
  echo "park: only $&pulses pulses"
  quit 1
end

let park_difference_mv = worst_apart * 1000
let park_level_mv = worst_level * 1000
let park_current_ua = worst_current * 1e6
let narrowest_pulse_ps = narrowest / 1p
echo "park_difference_mv = $&park_difference_mv"
echo "park_level_mv = $&park_level_mv"
echo "park_current_ua = $&park_current_ua"
echo "narrowest_pulse_ps = $&narrowest_pulse_ps"
.endc
.end
