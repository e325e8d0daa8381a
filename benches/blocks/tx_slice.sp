* TX slice with a PRBS7 word stream
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_lane.spice
.include levels/tx_clock.spice
.include levels/tx_slice.spice
.include zcal_codes.spice
.include benches/match/prbs_words.spice

.param tstop=30.5n

* Supplies, the bench cells have their own
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vterm vterm 0 {vdd/2}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges
vclk0 clk0s 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse(0 {vdd} 0.75n 30p 30p 470p 1n)
rclk90 clk90s clk90 50

* Mission mode
vtrain trains 0 0
rtrain trains train 1k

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

* Words, PRBS7 from the bench logic on clk250, released before the first clk250 rise
vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rsts rstb 1k
xwords clk250 rstb 0 d0 d1 d2 d3 d4 d5 d6 d7 vddb 0 prbs_words

* Slice
xslice d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 train pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd txckp txckn clk250 clk125 vdd 0 tx_slice

* Logic clock load, a bridge
cl125 clk125 0 10f

* Far-end pads, 50 ohm to mid-rail with 125 fF
rtd txd vterm 50
ctd txd 0 125f
rtp txckp vterm 50
ctp txckp 0 125f
rtn txckn vterm 50
ctn txckn 0 125f

* Divider start state
* The divider starts from any state and has no reset. A known phase keeps the first clk250 rise after
* the bench logic's reset.
.ic v(xslice.xclock.xdiv.m1x)={vdd} v(xslice.xclock.xdiv.s1x)=0 v(xslice.xclock.xdiv.m2x)={vdd} v(xslice.xclock.xdiv.s2x)=0 v(xslice.xclock.xdiv.m3x)={vdd} v(xslice.xclock.xdiv.s3x)=0

.tran 10p {tstop}

.control
set num_threads=1
echo "tx_slice: transient"
run

* Reference levels
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
let ui = 500p
let nbits = 40

* Check the word timing against clk250
* The first word after reset sets d0.
meas tran tclk250 when v(clk250)=half rise=1
meas tran tdata when v(d0)=half cross=1 td=$&tclk250
let delay = (tdata - tclk250) / 1p
echo "data_after_clk250_ps = $&delay"

* Sample the pad at every forwarded clock crossing, from inside the first word after reset
echo "tx_slice: sampling $&nbits bits at the clock crossings"
let tfirst = tclk250 + 7n
let tsample = vector(nbits)
let vsample = vector(nbits)
let bit = vector(nbits)
let index = 0
let tnext = tfirst
while index < nbits
  let tc = -1
  meas tran tc when v(txckp)=v(txckn) td=$&tnext cross=1
  if tc < 0
    echo "tx_slice: clock crossing $&index not found"
    quit 1
  end
  meas tran vc find v(txd) at=$&tc
  let tsample[index] = tc
  let vsample[index] = vc
  let bit[index] = 0
  if vc > half
    let bit[index] = 1
  end
  let tnext = tc + 100p
  let index = index + 1
end

* Check the bits against the XNOR form of x^7 + x^6 + 1, which needs no alignment
let errors = 0
let ones = 0
let high_min = 10
let low_max = -10
let index = 0
while index < nbits
  if index >= 7
    let expected = 1 - abs(bit[index - 6] - bit[index - 7])
    if bit[index] != expected
      let errors = errors + 1
    end
  end
  if bit[index] > 0.5
    let ones = ones + 1
    if vsample[index] < high_min
      let high_min = vsample[index]
    end
  else
    if vsample[index] > low_max
      let low_max = vsample[index]
    end
  end
  let index = index + 1
end
if (ones < 10) | (ones > nbits - 10)
  echo "tx_slice: $&ones ones in $&nbits bits is no PRBS7"
  let errors = errors + nbits
end
let eye = (high_min - low_max) * 1000
let words = nbits / 8
let interval = (tsample[nbits - 1] - tsample[0]) / (nbits - 1) / 1p
echo "unit_interval_ps = $&interval"
echo "bits_compared = $&nbits"
echo "words_compared = $&words"
echo "bit_errors = $&errors"
echo "eye_height_mv = $&eye"

* Time every data edge against the next clock crossing
echo "tx_slice: launch offset"
let tbegin = tsample[0] - ui
let tend = tsample[nbits - 1]
let offset_sum = 0
let offset_min = 1
let offset_max = -1
let edges = 0
let tnext = tbegin
while tnext < tend
  let tedge = -1
  meas tran tedge when v(txd)=half td=$&tnext cross=1
  if tedge < 0
    break
  end
  if tedge > tend
    break
  end
  let tc = -1
  meas tran tc when v(txckp)=v(txckn) td=$&tedge cross=1
  if tc < 0
    break
  end
  let offset = tc - tedge
  let offset_sum = offset_sum + offset
  if offset < offset_min
    let offset_min = offset
  end
  if offset > offset_max
    let offset_max = offset
  end
  let edges = edges + 1
  let tnext = tedge + 100p
end
if edges < 10
  echo "tx_slice: only $&edges data edges found"
  quit 1
end
let launch = offset_sum / edges / 1p
let launch_min = offset_min / 1p
let launch_max = offset_max / 1p
let width = (ui - offset_max + offset_min) / 1p
echo "data_edges = $&edges"
echo "launch_offset_ps = $&launch"
echo "launch_offset_min_ps = $&launch_min"
echo "launch_offset_max_ps = $&launch_max"
echo "eye_width_ps = $&width"

* Supply current over four whole words
meas tran tfrom when v(clk250)=half rise=3
meas tran tto when v(clk250)=half rise=7
meas tran isupply avg i(vdd) from=$&tfrom to=$&tto
let current = -isupply * 1000
let power = current * vsupply
echo "supply_current_ma = $&current"
echo "supply_power_mw = $&power"
.endc
.end
