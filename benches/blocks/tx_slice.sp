* TX slice with a PRBS7 word stream
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_slice.spice

* Codes nearest 30 ohm from tx_driver_z at each corner, keyed on the supply
.param pucode={vdd < 1.17 ? 24 : (vdd > 1.23 ? 9 : 16)}
.param pdcode={vdd < 1.17 ? 22 : (vdd > 1.23 ? 9 : 14)}

* Word timing
* The first clk250 rise comes at 2.45, 2.61 and 2.84 ns at the fast, typical and slow corners. Key the
* word start on the supply so the data always moves 100 ps after that edge.
.param tword={vdd < 1.17 ? 2.94n : (vdd > 1.23 ? 2.545n : 2.707n)}
.param tstop={tword+25.5n}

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

* Codes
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

* Word stream, PRBS7 (x^7 + x^6 + 1 from all ones), d0 first, 100 ps after each clk250 rise
vd0 ds0 0 pwl(0 0 {tword+0e-9} 0 {tword+0e-9+50e-12} {vdd} {tword+4e-9} {vdd} {tword+4e-9+50e-12} 0 {tword+16e-9} 0 {tword+16e-9+50e-12} {vdd})
vd1 ds1 0 pwl(0 0 {tword+0e-9} 0 {tword+0e-9+50e-12} {vdd} {tword+4e-9} {vdd} {tword+4e-9+50e-12} 0 {tword+12e-9} 0 {tword+12e-9+50e-12} {vdd})
vd2 ds2 0 pwl(0 0 {tword+0e-9} 0 {tword+0e-9+50e-12} {vdd} {tword+4e-9} {vdd} {tword+4e-9+50e-12} 0 {tword+16e-9} 0 {tword+16e-9+50e-12} {vdd})
vd3 ds3 0 pwl(0 0 {tword+0e-9} 0 {tword+0e-9+50e-12} {vdd} {tword+4e-9} {vdd} {tword+4e-9+50e-12} 0 {tword+8e-9} 0 {tword+8e-9+50e-12} {vdd} {tword+16e-9} {vdd} {tword+16e-9+50e-12} 0)
vd4 ds4 0 pwl(0 0 {tword+0e-9} 0 {tword+0e-9+50e-12} {vdd} {tword+4e-9} {vdd} {tword+4e-9+50e-12} 0 {tword+8e-9} 0 {tword+8e-9+50e-12} {vdd} {tword+12e-9} {vdd} {tword+12e-9+50e-12} 0)
vd5 ds5 0 pwl(0 0 {tword+0e-9} 0 {tword+0e-9+50e-12} {vdd} {tword+8e-9} {vdd} {tword+8e-9+50e-12} 0 {tword+16e-9} 0 {tword+16e-9+50e-12} {vdd})
vd6 ds6 0 pwl(0 0 {tword+0e-9} 0 {tword+0e-9+50e-12} {vdd} {tword+4e-9} {vdd} {tword+4e-9+50e-12} 0)
vd7 ds7 0 pwl(0 0 {tword+12e-9} 0 {tword+12e-9+50e-12} {vdd} {tword+16e-9} {vdd} {tword+16e-9+50e-12} 0)
rd0 ds0 db0 50
rd1 ds1 db1 50
rd2 ds2 db2 50
rd3 ds3 db3 50
rd4 ds4 db4 50
rd5 ds5 db5 50
rd6 ds6 db6 50
rd7 ds7 db7 50
xbd0 d0 db0 vddb 0 sg13g2_buf_1
xbd1 d1 db1 vddb 0 sg13g2_buf_1
xbd2 d2 db2 vddb 0 sg13g2_buf_1
xbd3 d3 db3 vddb 0 sg13g2_buf_1
xbd4 d4 db4 vddb 0 sg13g2_buf_1
xbd5 d5 db5 vddb 0 sg13g2_buf_1
xbd6 d6 db6 vddb 0 sg13g2_buf_1
xbd7 d7 db7 vddb 0 sg13g2_buf_1

* Slice
xslice d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 train pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd txckp txckn clk250 clk125 vdd 0 tx_slice

* Logic clock loads, a flop clock pin and a bridge
cl250 clk250 0 10f
cl125 clk125 0 10f

* Word start for the measurements, in ns
vtword tword_ns 0 {tword*1e9}

* Far-end pads, 50 ohm to mid-rail with 125 fF
rtd txd vterm 50
ctd txd 0 125f
rtp txckp vterm 50
ctp txckp 0 125f
rtn txckn vterm 50
ctn txckn 0 125f

* Divider start state
* Start the divider in a known phase so the word timing above lines up with clk250. The divider
* itself starts from any state and has no reset.
.ic v(xslice.xdiv.m1x)={vdd} v(xslice.xdiv.s1x)=0 v(xslice.xdiv.m2x)={vdd} v(xslice.xdiv.s2x)=0 v(xslice.xdiv.m3x)={vdd} v(xslice.xdiv.s3x)=0

.tran 10p {tstop}

.control
set num_threads=1
echo "tx_slice: transient"
run

* Reference levels
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
meas tran tword_ns avg v(tword_ns) from=0 to=1n
let tword = tword_ns * 1n
let ui = 500p
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let nbits = length(prbs)

* Check the word timing against clk250
meas tran tclk250 when v(clk250)=half rise=1
meas tran tdata when v(d0)=half rise=1
let delay = (tdata - tclk250) / 1p
echo "data_after_clk250_ps = $&delay"

* Sample the pad at every forwarded clock crossing
echo "tx_slice: sampling $&nbits bits at the clock crossings"
* The first word leaves on the clk90 edge at 8.25 ns plus the path delay
let tfirst = 8.15n
let tsample = vector(nbits)
let vsample = vector(nbits)
let errors = 0
let high_min = 10
let low_max = -10
let index = 0
let tnext = tfirst
while index < nbits
  let tc = -1
  meas tran tc when v(txckp)=v(txckn) td=$&tnext cross=1
  if tc < 0
    echo "tx_slice: clock crossing $&index not found"
    let errors = errors + 1
    break
  end
  meas tran vc find v(txd) at=$&tc
  let tsample[index] = tc
  let vsample[index] = vc
  if prbs[index] > 0.5
    if vc < half
      let errors = errors + 1
    end
    if vc < high_min
      let high_min = vc
    end
  else
    if vc > half
      let errors = errors + 1
    end
    if vc > low_max
      let low_max = vc
    end
  end
  let tnext = tc + 100p
  let index = index + 1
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

* Supply current over whole words
let tfrom = tword + 4n
let tto = tword + 20n
meas tran isupply avg i(vdd) from=$&tfrom to=$&tto
let current = -isupply * 1000
let power = current * vsupply
echo "supply_current_ma = $&current"
echo "supply_power_mw = $&power"
.endc
.end
