saulane match, launch and path delays through the channel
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
.include levels/rx_clock.spice
.include levels/rx_back.spice
.include channel/stripline.spice

* Supplies, the mode flops have their own
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges
vclk0 clk0s 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse(0 {vdd} 0.75n 30p 30p 470p 1n)
rclk90 clk90s clk90 50

* Mismatch draws in place of kit flop logic
* A sample's seed gives each device its deviations in netlist order, so these resistors take the
* 24 draws of each of 32 kit transistors before the mode flops and 386 after the train inverter.
* Every design device then keeps the deviations that the same seed gave it beside the transistor
* word logic.
.subckt mismatch_draws1 node
rdraw1 node 0 r='1g + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1)'
rdraw2 node 0 r='1g + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1)'
rdraw3 node 0 r='1g + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1) + 0*agauss(0, 1, 1)'
.ends mismatch_draws1
.subckt mismatch_draws32 node
x1 node mismatch_draws1
x2 node mismatch_draws1
x3 node mismatch_draws1
x4 node mismatch_draws1
x5 node mismatch_draws1
x6 node mismatch_draws1
x7 node mismatch_draws1
x8 node mismatch_draws1
x9 node mismatch_draws1
x10 node mismatch_draws1
x11 node mismatch_draws1
x12 node mismatch_draws1
x13 node mismatch_draws1
x14 node mismatch_draws1
x15 node mismatch_draws1
x16 node mismatch_draws1
x17 node mismatch_draws1
x18 node mismatch_draws1
x19 node mismatch_draws1
x20 node mismatch_draws1
x21 node mismatch_draws1
x22 node mismatch_draws1
x23 node mismatch_draws1
x24 node mismatch_draws1
x25 node mismatch_draws1
x26 node mismatch_draws1
x27 node mismatch_draws1
x28 node mismatch_draws1
x29 node mismatch_draws1
x30 node mismatch_draws1
x31 node mismatch_draws1
x32 node mismatch_draws1
.ends mismatch_draws32
.subckt mismatch_draws3 node
x1 node mismatch_draws32
x2 node mismatch_draws32
x3 node mismatch_draws32
.ends mismatch_draws3
.subckt mismatch_draws12 node
x1 node mismatch_draws3
x2 node mismatch_draws3
x3 node mismatch_draws3
x4 node mismatch_draws3
.ends mismatch_draws12

* Release the mode flops before the first clk250 rise
vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rsts rstb 1k

* End training on the second clk250 rise after reset
xdraws1 draws mismatch_draws32
xmode1 mode1 clk250 vddb rstb vddb 0 sg13g2_dfrbpq_1
xmode2 mission clk250 mode1 rstb vddb 0 sg13g2_dfrbpq_1
xtrain train mission vddb 0 sg13g2_inv_1
xdraws2 draws mismatch_draws12
xdraws3 draws mismatch_draws1
xdraws4 draws mismatch_draws1
rdraws draws 0 1

* Words, 1010 while training, then PRBS7 words 44 to 60 of x^7 + x^6 + 1 from the all-zero state
* The words change 250 ps after a clk250 rise and so 1.7 ns clear of the lane's retiming edge. The
* control block checks that clk250 rises within 0.5 ns of the first two changes. Word 44 starts
* with three ones after the training's last zero, which marks the first PRBS7 bit at both ends.
vd0 d0 0 pwl(0 {vdd} 11.89n {vdd} 11.93n 0 23.89n 0 23.93n {vdd} 35.89n {vdd} 35.93n 0 39.89n 0 39.93n {vdd} 47.89n {vdd} 47.93n 0 51.89n 0 51.93n {vdd} 59.89n {vdd} 59.93n 0 67.89n 0 67.93n {vdd})
vd1 d1 0 pwl(0 0 3.89n 0 3.93n {vdd} 7.89n {vdd} 7.93n 0 15.89n 0 15.93n {vdd} 19.89n {vdd} 19.93n 0 23.89n 0 23.93n {vdd} 27.89n {vdd} 27.93n 0 35.89n 0 35.93n {vdd} 39.89n {vdd} 39.93n 0 55.89n 0 55.93n {vdd} 59.89n {vdd} 59.93n 0 67.89n 0 67.93n {vdd})
vd2 d2 0 pwl(0 {vdd} 15.89n {vdd} 15.93n 0 23.89n 0 23.93n {vdd} 27.89n {vdd} 27.93n 0 31.89n 0 31.93n {vdd} 39.89n {vdd} 39.93n 0 43.89n 0 43.93n {vdd} 47.89n {vdd} 47.93n 0 59.89n 0 59.93n {vdd} 63.89n {vdd} 63.93n 0)
vd3 d3 0 pwl(0 0 11.89n 0 11.93n {vdd} 19.89n {vdd} 19.93n 0 27.89n 0 27.93n {vdd} 35.89n {vdd} 35.93n 0 39.89n 0 39.93n {vdd} 43.89n {vdd} 43.93n 0 47.89n 0 47.93n {vdd} 51.89n {vdd} 51.93n 0 55.89n 0 55.93n {vdd} 59.89n {vdd} 59.93n 0)
vd4 d4 0 pwl(0 {vdd} 3.89n {vdd} 3.93n 0 23.89n 0 23.93n {vdd} 47.89n {vdd} 47.93n 0 51.89n 0 51.93n {vdd})
vd5 d5 0 pwl(0 0 3.89n 0 3.93n {vdd} 7.89n {vdd} 7.93n 0 15.89n 0 15.93n {vdd} 31.89n {vdd} 31.93n 0 35.89n 0 35.93n {vdd} 39.89n {vdd} 39.93n 0 43.89n 0 43.93n {vdd} 55.89n {vdd} 55.93n 0)
vd6 d6 0 pwl(0 {vdd} 3.89n {vdd} 3.93n 0 7.89n 0 7.93n {vdd} 15.89n {vdd} 15.93n 0 19.89n 0 19.93n {vdd} 31.89n {vdd} 31.93n 0 35.89n 0 35.93n {vdd} 39.89n {vdd} 39.93n 0 47.89n 0 47.93n {vdd} 55.89n {vdd} 55.93n 0 67.89n 0 67.93n {vdd})
vd7 d7 0 pwl(0 0 3.89n 0 3.93n {vdd} 7.89n {vdd} 7.93n 0 11.89n 0 11.93n {vdd} 15.89n {vdd} 15.93n 0 19.89n 0 19.93n {vdd} 27.89n {vdd} 27.93n 0 47.89n 0 47.93n {vdd} 51.89n {vdd} 51.93n 0 55.89n 0 55.93n {vdd})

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

* TX clock, never parked, and one data lane
xclock clk0 clk90 0 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp txckn
+ c500 c500b c250 c250b clk250 clk125 vdd 0 tx_clock
xlane d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 c500 c500b c250 c250b train
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd 0 tx_lane
cl125 clk125 0 10f
* clk250 load, nine kit flop clock pins of 2.8 fF
cl250 clk250 0 25f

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

* Data channel, victim in the middle
xchd nb1 txd_line nb2 nb1_far rxd nb2_far 0 stripline3
* Lifted for the operating point that gives the data pad's own mid-rail
rlift txd txd_line 1m

* Clock channel, the pair between two quiet lines
xchc ckq1 txckp txckn ckq2 ckq1_far rxckp rxckn ckq2_far 0 stripline4
rqu1 vdd ckq1 100
rqd1 ckq1 0 100
rqu2 vdd ckq1_far 100
rqd2 ckq1_far 0 100
rqu3 vdd ckq2 100
rqd3 ckq2 0 100
rqu4 vdd ckq2_far 100
rqd4 ckq2_far 0 100

* RX data path at code 16 and clock path
xrxd rxd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdata vdd 0 rx_data
xrxc rxckp rxckn sckp sckn vdd 0 rx_clock

* The lane's back end on the far leaves, so the legs and the data path see their real pins
* Receive divider reset, released before the first forwarded-clock edge reaches the leaves
vrxrst rxrst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
rrxrst rxrst_src rxrst 1k
xrxb sdata sckp sckn rxrst q0 q1 q2 q3 q4 q5 q6 q7 rclk250 vdd 0 rx_back

* Divider start state, with c500 and c250 high
* clk250 then falls at 1.6 ns, which retimes the 1010 words into the lane, and rises at 3.6 and 7.6 ns.
.ic v(xclock.xdiv.m1x)=0 v(xclock.xdiv.s1x)={vdd} v(xclock.xdiv.m2x)={vdd} v(xclock.xdiv.s2x)={vdd} v(xclock.xdiv.m3x)=0 v(xclock.xdiv.s3x)=0

* Start the lane's retiming flops at 1
* The pad then idles high from the operating point to the first training edge, so the channel
* carries no other history into the edges that are timed.
.ic v(xlane.xff0.net5)={vdd} v(xlane.xff1.net5)={vdd} v(xlane.xff2.net5)={vdd} v(xlane.xff3.net5)={vdd}
.ic v(xlane.xff4.net5)={vdd} v(xlane.xff5.net5)={vdd} v(xlane.xff6.net5)={vdd} v(xlane.xff7.net5)={vdd}

* Factor with KLU, which saves 7% to 17% of the run
* vntol and abstol: looser Newton limits save 7% of the iterations and move no edge by 0.05 ps
.options klu vntol=1e-4 abstol=1e-9

.control
set num_threads=1
save v(vdd) v(clk250) v(train) v(txd) v(txckp) v(txckn) v(rxd) v(rxckp) v(rxckn) v(sdata) v(sckp) v(sckn)

* Time this many bits after the first PRBS7 bit, at most a whole period of 127
set window_bits = 27

* Take the data pad's mid-rail with the TX lane lifted from the channel
* The front ends trip near this level, so every RX pad, data and each clock leg, is timed from it.
alter rlift = 1e12
op
let level = v(rxd)
set undriven = "$curplot"
alter rlift = 1e-3

* Run to 2.6 ns past the window's last bit at the TX pad
* Step at most 6 ps, which keeps every edge within 1.3 ps of a run with 2 ps steps. With 10 ps
* steps the sampler's edges fall 3.4 ps late.
let tstop = 12.5n + $window_bits * 500p
echo "match: transient to $&tstop s"
tran 2p $&tstop 0 6p
let level = {$undriven}.level

* Reference levels and the mode switch
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
if vsupply < 0.5
  echo "match: no supply"
  quit 1
end
let half = vsupply / 2
if (level < 0.3 * vsupply) | (level > 0.7 * vsupply)
  echo "match: the undriven data pad sits at $&level V"
  quit 1
end
let level_mv = level / 1m
echo "match: RX pads timed at $&level_mv mV, the undriven data pad"
let tswitch = -1
meas tran tswitch when v(train)=$&half fall=1
if tswitch < 0
  echo "match: training never ended"
  quit 1
end

* Check that clk250 rises within 0.5 ns of the word changes at 3.89 and 7.89 ns
let tclk250 = -1
meas tran tclk250 when v(clk250)=$&half rise=1
if (tclk250 < 3.39n) | (tclk250 > 4.39n)
  echo "match: the first clk250 rise at $&tclk250 s is not within 0.5 ns of the word change"
  quit 1
end
let tclk250 = -1
meas tran tclk250 when v(clk250)=$&half rise=2
if (tclk250 < 7.39n) | (tclk250 > 8.39n)
  echo "match: the second clk250 rise at $&tclk250 s is not within 0.5 ns of the word change"
  quit 1
end
let failed = 0

* Find the last crossing of every node, so that no search below runs off the end
let last_txd = -1
meas tran last_txd when v(txd)=$&half cross=last
let last_txckp = -1
meas tran last_txckp when v(txckp)=$&half rise=last
let last_txckn = -1
meas tran last_txckn when v(txckn)=$&half rise=last
let last_rxd = -1
meas tran last_rxd when v(rxd)=$&level cross=last
let last_sdata = -1
meas tran last_sdata when v(sdata)=$&half cross=last
let last_rxckp = -1
meas tran last_rxckp when v(rxckp)=$&level rise=last
let last_rxckn = -1
meas tran last_rxckn when v(rxckn)=$&level rise=last
let last_sckp = -1
meas tran last_sckp when v(sckp)=$&half rise=last
let last_sckn = -1
meas tran last_sckn when v(sckn)=$&half rise=last
let last_clock = min(last_sckp, last_sckn)
let last_txck = min(last_txckp, last_txckn)
let last_rxck = min(last_rxckp, last_rxckn)
if (last_txd < tswitch) | (last_txck < tswitch) | (last_rxd < tswitch) | (last_sdata < tswitch) | (last_clock < tswitch) | (last_rxck < tswitch)
  echo "match: a node stops switching before the end of training"
  quit 1
end

* Build the expected bits from word 44, x^7 + x^6 + 1 from its first seven
let bits = $window_bits
let prbs = vector(128) * 0
let prbs[0] = 1
let prbs[1] = 1
let prbs[2] = 1
let prbs[5] = 1
let index = 7
while index < 128
  let prbs[index] = 1 - abs(prbs[index - 6] - prbs[index - 7])
  let index = index + 1
end

* Find the first PRBS7 bit at the TX pad, the RX pad and the sampler input
* The training's last zero and word 44's three ones give the first gap of over 900 ps at each node,
* and the edge before it starts bit 0. The pads are searched from 1 ns after the switch, where the
* data lane's select has settled, and the sampler input from 300 ps after the RX pad's bit 0,
* because the RX path swallows the short bit that the switch leaves.
let node = 0
let anchor = vector(3) * 0 - 1
while node < 3
  let tnext = tswitch + 1n
  if node = 2
    let tnext = anchor[1] + 300p
  end
  let tprevious = -1
  let tlast = last_txd
  if node = 1
    let tlast = last_rxd
  end
  if node = 2
    let tlast = last_sdata
  end
  while tnext < tlast
    let tedge = -1
    if node = 0
      meas tran tedge when v(txd)=$&half td=$&tnext cross=1
    end
    if node = 1
      meas tran tedge when v(rxd)=$&level td=$&tnext cross=1
    end
    if node = 2
      meas tran tedge when v(sdata)=$&half td=$&tnext cross=1
    end
    if tedge < 0
      break
    end
    if (tprevious > 0) & (tedge - tprevious > 900p)
      let anchor[node] = tprevious
      break
    end
    let tprevious = tedge
    let tnext = tedge + 100p
  end
  let node = node + 1
end
if (anchor[0] < 0) | (anchor[1] < 0) | (anchor[2] < 0)
  echo "match: no first PRBS7 bit at the TX pad, the RX pad or the sampler input"
  quit 1
end
let rough = anchor[2] - anchor[1]
if (rough < 300p) | (rough > 3n)
  echo "match: the RX data path appears to take $&rough s"
  quit 1
end
let tend = anchor[0] + bits * 500p + 250p
if (tend > last_txd) | (anchor[1] + bits * 500p + 250p > last_rxd) | (anchor[2] + bits * 500p + 250p > last_sdata)
  echo "match: the transient ends inside the window"
  quit 1
end

* Check every bit of the window at both pads and the sampler input, at the bit centres
echo "match: checking $&bits bits at the TX and RX pads and the sampler input"
let index = 0
while index <= bits
  let tcentre = anchor[0] + index * 500p + 250p
  let vbit = -1
  meas tran vbit find v(txd) at=$&tcentre
  if vbit < -0.5
    echo "match: no TX pad level at bit $&index"
    quit 1
  end
  let seen = 0
  if vbit > half
    let seen = 1
  end
  let tcentre = anchor[1] + index * 500p + 250p
  let vbit = -1
  meas tran vbit find v(rxd) at=$&tcentre
  if vbit < -0.5
    echo "match: no RX pad level at bit $&index"
    quit 1
  end
  let seen_rx = 0
  if vbit > level
    let seen_rx = 1
  end
  let tcentre = anchor[2] + index * 500p + 250p
  let vbit = -1
  meas tran vbit find v(sdata) at=$&tcentre
  if vbit < -0.5
    echo "match: no sampler input level at bit $&index"
    quit 1
  end
  let seen_sampler = 0
  if vbit > half
    let seen_sampler = 1
  end
  if (abs(seen - prbs[index]) > 0.5) | (abs(seen_rx - prbs[index]) > 0.5) | (abs(seen_sampler - prbs[index]) > 0.5)
    echo "match: bit $&index of the window differs at a pad or the sampler input"
    let failed = failed + 1
  end
  let index = index + 1
end
if failed > 0
  echo "match: $&failed bit(s) wrong"
  quit 1
end

* List the launch edges: training from 3.5 ns to 0.1 ns before the switch, mission over the window
let edge_time = vector(200) * 0
let edge_mode = vector(200) * 0
let edges = 0
let tnext = tswitch - 3.5n
while tnext < tswitch - 0.1n
  let tedge = -1
  meas tran tedge when v(txd)=$&half td=$&tnext cross=1
  if (tedge < 0) | (tedge > tswitch - 0.1n)
    break
  end
  let edge_time[edges] = tedge
  let edges = edges + 1
  let tnext = tedge + 100p
end
let index = 1
while index <= bits
  if abs(prbs[index] - prbs[index - 1]) > 0.5
    let tlook = anchor[0] + index * 500p - 250p
    let tedge = -1
    meas tran tedge when v(txd)=$&half td=$&tlook cross=1
    if (tedge < 0) | (tedge > tlook + 500p)
      echo "match: no TX edge into bit $&index"
      quit 1
    end
    let edge_time[edges] = tedge
    let edge_mode[edges] = 1
    let edges = edges + 1
  end
  let index = index + 1
end

* Time each launch edge against the pair's crossing and its own leg's rise through VDD/2
* A training edge leaves with a crossing and a mission edge 250 ps before one.
echo "match: launch at the TX pads"
let index = 0
while index < edges
  let tedge = edge_time[index]
  let mode = edge_mode[index]
  let nominal = 250p * mode
  let tlook = tedge + nominal - 125p
  let tclock = -1
  if tlook < last_txck
    meas tran tclock when v(txckp)=v(txckn) td=$&tlook cross=1
  end
  if (tclock < 0) | (tclock > tlook + 250p)
    echo "match: no clock crossing for the TX edge at $&tedge s"
    quit 1
  end
  let tafter = tclock + 20p
  let vckp = -1
  let vckn = -1
  meas tran vckp find v(txckp) at=$&tafter
  meas tran vckn find v(txckn) at=$&tafter
  let tafter = tedge + 20p
  let vdata = -1
  meas tran vdata find v(txd) at=$&tafter
  if (vckp < -0.5) | (vckn < -0.5) | (vdata < -0.5)
    echo "match: no level after the TX edge at $&tedge s"
    quit 1
  end
  let leg = 0
  let town = -1
  if vckn > vckp
    let leg = 1
    meas tran town when v(txckn)=$&half td=$&tlook rise=1
  else
    meas tran town when v(txckp)=$&half td=$&tlook rise=1
  end
  if (town < 0) | (town > tlook + 250p)
    echo "match: no leg rise for the TX edge at $&tedge s"
    quit 1
  end
  let rising = 0
  if vdata > half
    let rising = 1
  end
  let pair_ps = (tclock - tedge - nominal) / 1p
  let own_ps = (town - tedge - nominal) / 1p
  echo "edge: launch $&mode $&rising $&leg $&pair_ps $&own_ps"
  let index = index + 1
end

* Time every window edge from the RX pad to the sampler input and to its sampling clock
* The sampler input follows the pad edge by about the RX data path's delay, and the sampling clock
* rises about 250 ps later. Its leg must alternate with the bits.
echo "match: RX data edges"
let clock_first = -1
let clock_last = -1
let parity = -1
let index = 1
while index <= bits
  if abs(prbs[index] - prbs[index - 1]) > 0.5
    let tlook = anchor[1] + index * 500p - 250p
    let tpad = -1
    meas tran tpad when v(rxd)=$&level td=$&tlook cross=1
    if (tpad < 0) | (tpad > tlook + 500p)
      echo "match: no RX pad edge into bit $&index"
      quit 1
    end
    let tlook = tpad + rough - 250p
    let tdata = -1
    if tlook < last_sdata
      meas tran tdata when v(sdata)=$&half td=$&tlook cross=1
    end
    if (tdata < 0) | (tdata > tlook + 500p)
      echo "match: no sampler input edge for bit $&index"
      quit 1
    end
    let tafter = tdata + 20p
    let vdata = -1
    meas tran vdata find v(sdata) at=$&tafter
    if vdata < -0.5
      echo "match: no sampler input level after bit $&index"
      quit 1
    end
    let rising = 0
    if vdata > half
      let rising = 1
    end
    if abs(rising - prbs[index]) > 0.5
      echo "match: the sampler input edge of bit $&index runs the wrong way"
      quit 1
    end
    let tp = -1
    let tn = -1
    if tdata < last_clock
      meas tran tp when v(sckp)=$&half td=$&tdata rise=1
      meas tran tn when v(sckn)=$&half td=$&tdata rise=1
    end
    if (tp < 0) | (tn < 0)
      echo "match: no sampling clock after the sampler input edge of bit $&index"
      quit 1
    end
    let leg = 0
    let tclock = tp
    if tn < tp
      let leg = 1
      let tclock = tn
    end
    let sample_ps = (tclock - tdata - 250p) / 1p
    if abs(sample_ps) > 125
      echo "match: the sampling clock is $&sample_ps ps from its place after bit $&index"
      let failed = failed + 1
    end
    let bit_parity = index - 2 * floor(index / 2)
    let this_parity = abs(leg - bit_parity)
    if parity < 0
      let parity = this_parity
    end
    if abs(this_parity - parity) > 0.5
      echo "match: bit $&index is sampled by the other leg's clock"
      let failed = failed + 1
    end
    let tlook = tclock - rough - 250p
    let tckpad = -1
    if leg = 0
      if tlook < last_rxckp
        meas tran tckpad when v(rxckp)=$&level td=$&tlook rise=1
      end
    else
      if tlook < last_rxckn
        meas tran tckpad when v(rxckn)=$&level td=$&tlook rise=1
      end
    end
    if (tckpad < 0) | (tckpad > tlook + 500p)
      echo "match: no clock pad rise for the sampling clock of bit $&index"
      quit 1
    end
    let data_ps = (tdata - tpad) / 1p
    let clock_ps = (tclock - tckpad) / 1p
    echo "edge: rx $&index $&rising $&leg $&data_ps $&clock_ps $&sample_ps"
    if clock_first < 0
      let clock_first = tclock
    end
    let clock_last = tclock
  end
  let index = index + 1
end
if failed > 0
  echo "match: $&failed measurement(s) failed"
  quit 1
end

* Time every clock rise over the window from its own pad, and each CKP rise to the next CKN rise
echo "match: RX clock edges"
let leg = 0
while leg < 2
  let tnext = clock_first - 10p
  while tnext < clock_last
    let tclock = -1
    if leg = 0
      meas tran tclock when v(sckp)=$&half td=$&tnext rise=1
    else
      meas tran tclock when v(sckn)=$&half td=$&tnext rise=1
    end
    if (tclock < 0) | (tclock > clock_last + 10p)
      break
    end
    let tlook = tclock - rough - 250p
    let tckpad = -1
    if leg = 0
      meas tran tckpad when v(rxckp)=$&level td=$&tlook rise=1
    else
      meas tran tckpad when v(rxckn)=$&level td=$&tlook rise=1
    end
    if (tckpad < 0) | (tckpad > tlook + 500p)
      echo "match: no clock pad rise for the clock rise at $&tclock s"
      quit 1
    end
    let delay_ps = (tclock - tckpad) / 1p
    echo "edge: clock $&leg $&delay_ps"
    if leg = 0
      let tn = -1
      if tclock < last_sckn
        meas tran tn when v(sckn)=$&half td=$&tclock rise=1
      end
      if (tn < 0) | (tn > tclock + 1n)
        echo "match: no CKN rise after the CKP rise at $&tclock s"
        quit 1
      end
      let spacing_ps = (tn - tclock - 500p) / 1p
      echo "edge: spacing $&spacing_ps"
    end
    let tnext = tclock + 100p
  end
  let leg = leg + 1
end
echo "pad_level_mv = $&level_mv"
echo "match: done"
.endc
.end
