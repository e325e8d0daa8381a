saulane characterisation, launch error at the TX pads
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_lane.spice
.include levels/tx_clock.spice
.include levels/tx_slice.spice

* Impedance codes
.param pucode=@PU@ pdcode=@PD@

* Supplies
vdd vdd 0 {vdd}
vterm vterm 0 {vdd/2}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges
vclk0 clk0s 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse(0 {vdd} 250p 30p 30p 470p 1n)
rclk90 clk90s clk90 50

* Mission launch first, then the training launch
* With 1010 on the lane the last mux sees constant inputs, so the select can change at any time.
* The training edges are timed from 1 ns after the change, because at slow a mission edge still left 0.5 ns after it.
vtrain trains 0 pwl(0 0 9.3n 0 9.35n {vdd})
rtrain trains train 1k

* Word 1010 through 200 ohm
* Even bits high and odd bits low, so the launch flops hold one value and need no word timing.
vhigh high 0 {vdd}
rd0 high d0 200
rd1 0 d1 200
rd2 high d2 200
rd3 0 d3 200
rd4 high d4 200
rd5 0 d5 200
rd6 high d6 200
rd7 0 d7 200

* Codes through 1 kohm, LSB first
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

* Slice
xslice d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 train pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd txckp txckn clk250 clk125 vdd 0 tx_slice

* Logic clock loads, a flop clock pin and a bridge
cl250 clk250 0 10f
cl125 clk125 0 10f

* Line loads, 50 ohm to mid-rail with 125 fF
rtd txd vterm 50
ctd txd 0 125f
rtp txckp vterm 50
ctp txckp 0 125f
rtn txckn vterm 50
ctn txckn 0 125f

* KLU solver
* The dividers and latches start in the same states as under Sparse at typical, slow and fast,
* and the launch errors are the same to the last digit.
.options klu

.tran 2p 12.1n 0 20p

.control
set num_threads=1
save v(vdd) v(txd) v(txckp) v(txckn) v(train)
echo "char_launch: transient"
run

let vsupply = -1
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply / 2
let ui = 500p
let failed = 0

* Find the first data edge, once the launch flops and the serialiser have filled
let tstart = -1
meas tran tstart when v(txd)=half cross=1 td=3n
if (tstart < 0) | (tstart > 8n)
  echo "char_launch: the lane starts toggling too late"
  quit 1
end

* Time data edges against their clock crossings, mode 0 mission and mode 1 training
* Mission data leaves 250 ps before the crossing and training data with it, so the search for
* the crossing starts at the data edge in mission mode and 250 ps before it in training mode.
let mode = 0
while mode < 2
  if mode = 0
    let tfrom = tstart + 400p
    let tto = 9.2n
    let nominal = 250p
    let lookback = 0
  else
    let tfrom = 10.3n
    let tto = 11.9n
    let nominal = 0
    let lookback = 250p
  end
  let error_sum = 0
  let error_min = 1
  let error_max = -1
  let edges = 0
  let tnext = tfrom
  while edges < 3
    let tedge = -1
    meas tran tedge when v(txd)=half cross=1 td=$&tnext
    if (tedge < 0) | (tedge > tto)
      let failed = failed + 1
      break
    end
    let tlook = tedge - lookback
    let tclock = -1
    meas tran tclock when v(txckp)=v(txckn) cross=1 td=$&tlook
    if tclock < 0
      let failed = failed + 1
      break
    end
    let error = tclock - tedge - nominal
    if abs(error) > 125p
      echo "char_launch: an edge at $&tedge is not in the expected launch mode"
      let failed = failed + 1
    end
    let error_sum = error_sum + error
    if error < error_min
      let error_min = error
    end
    if error > error_max
      let error_max = error
    end
    let edges = edges + 1
    let tnext = tedge + 100p
  end
  let error_mean = 0
  let spread = 0
  if edges > 0
    let error_mean = error_sum / edges
    let spread = error_max - error_min
  end
  echo "launch $&mode $&error_mean $&spread $&edges"
  let mode = mode + 1
end
if failed > 0
  quit 1
end
echo "char_launch: done"
.endc
.end
