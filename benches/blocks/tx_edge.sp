* TX data edges from the last mux to the RX data path
.include header.spice
.include cells.spice
.include stdcell.spice
.include zcal_codes.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_lane.spice
.include levels/tx_clock.spice
.include levels/rx_data.spice
.include channel/stripline.spice
.include benches/match/prbs_words.spice

* Supplies, the bench logic has its own
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges
vclk0 clk0s 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse(0 {vdd} 0.75n 30p 30p 470p 1n)
rclk90 clk90s clk90 50

* Training launch throughout, 1010 on the 90 degree clock
vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rsts rstb 1k
vtrain trains 0 {vdd}
rtrain trains train 1k
xwords clk250 rstb train d0 d1 d2 d3 d4 d5 d6 d7 vddb 0 prbs_words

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

* TX clock for the divided clocks, and one data lane
xclock clk0 clk90 0 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp txckn
+ c500 c500b c250 c250b clk250 clk125 vdd 0 tx_clock
xlane d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 c500 c500b c250 c250b train
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd 0 tx_lane
cl125 clk125 0 10f
rtp txckp vterm 50
ctp txckp 0 125f
rtn txckn vterm 50
ctn txckn 0 125f
vterm vterm 0 {vdd/2}

* Quiet neighbours, held low by 30 ohm and terminated like the lane
rnb1 nb1 0 30
rnb2 nb2 0 30
xpnb1 nb1 vdd 0 pad
xpnb2 nb2 vdd 0 pad
xpfb1 nb1_far vdd 0 pad
xpfb2 nb2_far vdd 0 pad
rtu1 vdd nb1_far 100
rtd1 nb1_far 0 100
rtu2 vdd nb2_far 100
rtd2 nb2_far 0 100

* Data channel and RX data path at code 16
xchd nb1 txd nb2 nb1_far rxd nb2_far 0 stripline3
xrxd rxd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdata vdd 0 rx_data
cdata sdata 0 30f

* Divider start state
.ic v(xclock.xdiv.m1x)={vdd} v(xclock.xdiv.s1x)=0 v(xclock.xdiv.m2x)={vdd} v(xclock.xdiv.s2x)=0 v(xclock.xdiv.m3x)={vdd} v(xclock.xdiv.s3x)=0

.options klu
.tran 2p 19.5n 0 10p

.control
set num_threads=1
save v(vdd) v(xlane.serial) v(xlane.xdrv.drive2) v(xlane.xdrv.xmain.gp) v(xlane.xdrv.xmain.gn)
+ v(txd) v(rxd) v(sdata) i(vdd)
echo "tx_edge: transient"
run

* Reference level
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
if vsupply < 0.5
  echo "tx_edge: no supply"
  quit 1
end
let half = vsupply / 2

* Find the rising and falling mux output edges in the window
let nedges = 8
let trise = vector(nedges)
let tfall = vector(nedges)
let count = 0
let tnext = 9n
while count < nedges
  let tr = -1
  meas tran tr when v(xlane.serial)=$&half rise=1 td=$&tnext
  let tf = -1
  meas tran tf when v(xlane.serial)=$&half fall=1 td=$&tr
  if (tr < 0) | (tf < 0)
    echo "tx_edge: mux edge $&count not found"
    quit 1
  end
  let trise[count] = tr
  let tfall[count] = tf
  let tnext = tf
  let count = count + 1
end

* Time each node's edge from its cause and take its slope at mid-swing
* A rise or fall names the pad edge that the mux edge makes, so gp and gn fall in a rise. The TX nodes
* are timed from the mux, the RX pad from the TX pad and sdata from the RX pad. The RX data path
* takes about two bits, so its edge is sought by direction from 500 ps after the pad edge.
let failed = 0
let baserise = trise
let basefall = tfall
set labels = ( mux drive gp gn tx_pad rx_pad sdata )
set anchors = ( 0 0 0 0 1 1 0 )
set lags = ( 0 0 0 0 0 0 1 )
let k = 1
foreach node xlane.serial xlane.xdrv.drive2 xlane.xdrv.xmain.gp xlane.xdrv.xmain.gn txd rxd sdata
  let lag = $lags[$&k]
  let edgerise = vector(nedges)
  let edgefall = vector(nedges)
  let delay_up = 0
  let delay_down = 0
  let slope_up = 0
  let slope_down = 0
  let index = 0
  while index < nedges
    let t0 = baserise[index]
    let t1 = basefall[index]
    let ta = -1
    let tb = -1
    if lag > 0
      let from0 = t0 + 500p
      let from1 = t1 + 500p
      meas tran ta when v($node)=$&half rise=1 td=$&from0
      meas tran tb when v($node)=$&half fall=1 td=$&from1
      let late = 1500p
    else
      let from0 = t0 - 20p
      let from1 = t1 - 20p
      meas tran ta when v($node)=$&half cross=1 td=$&from0
      meas tran tb when v($node)=$&half cross=1 td=$&from1
      let late = 450p
    end
    if (ta < 0) | (tb < 0) | (ta - t0 > late) | (tb - t1 > late)
      echo "tx_edge: $node edge $&index not found"
      let failed = failed + 1
      break
    end
    let before = ta - 2p
    let after = ta + 2p
    meas tran va find v($node) at=$&before
    meas tran vb find v($node) at=$&after
    let slope_up = slope_up + abs(vb - va) / 4p
    let before = tb - 2p
    let after = tb + 2p
    meas tran va find v($node) at=$&before
    meas tran vb find v($node) at=$&after
    let slope_down = slope_down + abs(vb - va) / 4p
    let edgerise[index] = ta
    let edgefall[index] = tb
    let delay_up = delay_up + (ta - t0)
    let delay_down = delay_down + (tb - t1)
    let index = index + 1
  end
  let delay_up = delay_up / nedges / 1p
  let delay_down = delay_down / nedges / 1p
  let slope_up = slope_up / nedges / 1e9
  let slope_down = slope_down / nedges / 1e9
  let ratio = slope_down / slope_up
  set label = $labels[$&k]
  echo "$label[1]_delay_rise_ps = $&delay_up"
  echo "$label[1]_delay_fall_ps = $&delay_down"
  echo "$label[1]_slope_rise_mv_ps = $&slope_up"
  echo "$label[1]_slope_fall_mv_ps = $&slope_down"
  echo "$label[1]_slope_fall_over_rise = $&ratio"
  let anchor = $anchors[$&k]
  if anchor > 0
    let baserise = edgerise
    let basefall = edgefall
  end
  let k = k + 1
end

* Read the pad levels over the window
foreach pad txd rxd
  meas tran top max v($pad) from=9n to=17n
  meas tran bottom min v($pad) from=9n to=17n
  meas tran mean avg v($pad) from=9n to=17n
  let top = top * 1000
  let bottom = bottom * 1000
  let mean = mean * 1000
  echo "$pad[1]_max_mv = $&top"
  echo "$pad[1]_min_mv = $&bottom"
  echo "$pad[1]_mean_mv = $&mean"
end

* Supply current of the clock, the lane and the RX data path over the window
meas tran isupply avg i(vdd) from=9n to=17n
let current = -isupply * 1000
echo "supply_current_ma = $&current"

* RX data path split, fall less rise
let split = delay_down - delay_up
echo "rx_data_split_ps = $&split"

* Report missed edges
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
