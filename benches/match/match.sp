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

* Words, 1010 while training, then PRBS7 words 3 to 6 of x^7 + x^6 + 1 from the all-zero state
* The words change 250 ps after a clk250 rise and so 1.7 ns clear of the lane's retiming edge. The
* control block checks that clk250 rises within 0.5 ns of the first change.
vd0 d0 0 pwl(0 {vdd} 11.89n {vdd} 11.93n 0 15.89n 0 15.93n {vdd} 19.89n {vdd} 19.93n 0)
vd1 d1 0 pwl(0 0 7.89n 0 7.93n {vdd} 11.89n {vdd} 11.93n 0 15.89n 0 15.93n {vdd} 19.89n {vdd} 19.93n 0)
vd2 d2 0 pwl(0 {vdd} 7.89n {vdd} 7.93n 0)
vd3 d3 0 pwl(0 0 7.89n 0 7.93n {vdd} 11.89n {vdd} 11.93n 0 15.89n 0 15.93n {vdd})
vd4 d4 0 pwl(0 {vdd} 7.89n {vdd} 7.93n 0 11.89n 0 11.93n {vdd} 15.89n {vdd} 15.93n 0)
vd5 d5 0 pwl(0 0 7.89n 0 7.93n {vdd} 15.89n {vdd} 15.93n 0 19.89n 0 19.93n {vdd})
vd6 d6 0 pwl(0 {vdd} 11.89n {vdd} 11.93n 0 15.89n 0 15.93n {vdd} 19.89n {vdd} 19.93n 0)
vd7 d7 0 pwl(0 0 7.89n 0 7.93n {vdd})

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
xchd nb1 txd nb2 nb1_far rxd nb2_far 0 stripline3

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
* Step at most 6 ps, which keeps every edge within 1.3 ps of a run with 2 ps steps. With 10 ps
* steps the sampler's edges fall 3.4 ps late.
.tran 2p 23n 0 6p

.control
set num_threads=1
save v(vdd) v(clk250) v(train) v(txd) v(txckp) v(txckn) v(rxd) v(rxckp) v(rxckn) v(sdata) v(sckp) v(sckn)
echo "match: transient"
run

* Reference level and the mode switch
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
if vsupply < 0.5
  echo "match: no supply"
  quit 1
end
let half = vsupply / 2
let tswitch = -1
meas tran tswitch when v(train)=$&half fall=1
if tswitch < 0
  echo "match: training never ended"
  quit 1
end

* Check that the second clk250 rise lies within 0.5 ns of the word change at 7.89 ns
let tclk250 = -1
meas tran tclk250 when v(clk250)=$&half rise=2
if (tclk250 < 7.39n) | (tclk250 > 8.39n)
  echo "match: the second clk250 rise at $&tclk250 s is not within 0.5 ns of the word change"
  quit 1
end
let tstop = time[length(time) - 1]
let failed = 0

* Find the last crossing of every node, so that no search below runs off the end
let last_txd = -1
meas tran last_txd when v(txd)=$&half cross=last
let last_txck = -1
meas tran last_txck when v(txckp)=v(txckn) cross=last
let last_rxd = -1
meas tran last_rxd when v(rxd)=$&half cross=last
let last_sdata = -1
meas tran last_sdata when v(sdata)=$&half cross=last
let last_rxckp = -1
meas tran last_rxckp when v(rxckp)=v(rxckn) rise=last
let last_rxckn = -1
meas tran last_rxckn when v(rxckn)=v(rxckp) rise=last
let last_sckp = -1
meas tran last_sckp when v(sckp)=$&half rise=last
let last_sckn = -1
meas tran last_sckn when v(sckn)=$&half rise=last
let last_clock = min(last_sckp, last_sckn)
if (last_txd < tswitch) | (last_txck < tswitch) | (last_rxd < tswitch) | (last_sdata < tswitch) | (last_clock < tswitch)
  echo "match: a node stops switching before the end of training"
  quit 1
end

* Time every data edge at the TX pads against its clock crossing
* A training edge leaves with a crossing and a mission edge 250 ps before one. Edges in the nanosecond
* after the switch are left out, because the data lane's select changes phase there.
echo "match: launch at the TX pads"
let launch_sum = vector(8) * 0
let launch_count = vector(8) * 0
let launch_worst = 0
let mode = 0
while mode < 2
  if mode = 0
    let tnext = tswitch - 3.5n
    let tend = tswitch - 0.1n
    let nominal = 0
  else
    let tnext = tswitch + 1n
    let tend = tstop - 1.5n
    let nominal = 250p
  end
  while tnext < min(tend, last_txd)
    let tedge = -1
    meas tran tedge when v(txd)=$&half td=$&tnext cross=1
    let tlook = tedge + nominal - 125p
    if (tedge < 0) | (tedge > tend) | (tlook >= last_txck)
      break
    end
    let tclock = -1
    meas tran tclock when v(txckp)=v(txckn) td=$&tlook cross=1
    if (tclock < 0) | (tclock > tlook + 250p)
      echo "match: no clock crossing for the TX edge at $&tedge s"
      let failed = failed + 1
      break
    end
    let tafter = tedge + 20p
    meas tran vdata find v(txd) at=$&tafter
    let tafter = tclock + 20p
    meas tran vckp find v(txckp) at=$&tafter
    meas tran vckn find v(txckn) at=$&tafter
    let index = 4 * mode
    if vckn > vckp
      let index = index + 2
    end
    if vdata < half
      let index = index + 1
    end
    let error = tclock - tedge - nominal
    let launch_sum[index] = launch_sum[index] + error
    let launch_count[index] = launch_count[index] + 1
    if abs(error) > launch_worst
      let launch_worst = abs(error)
    end
    let tnext = tedge + 100p
  end
  let mode = mode + 1
end

* Find the delay of one RX data edge from the first run of two bits
* Gaps under 900 ps are single bits, so the first longer gap is the same bit pair at both ends.
echo "match: pairing the RX edges"
let tfrom = tswitch + 3n
let tpad = -1
let tnext = tfrom
let tprevious = -1
while tnext < last_rxd
  let tedge = -1
  meas tran tedge when v(rxd)=$&half td=$&tnext cross=1
  if tedge < 0
    break
  end
  if (tprevious > 0) & (tedge - tprevious > 900p)
    let tpad = tedge
    break
  end
  let tprevious = tedge
  let tnext = tedge + 100p
end
let tsampler = -1
let tnext = tfrom
let tprevious = -1
while tnext < last_sdata
  let tedge = -1
  meas tran tedge when v(sdata)=$&half td=$&tnext cross=1
  if tedge < 0
    break
  end
  if (tprevious > 0) & (tedge - tprevious > 900p)
    let tsampler = tedge
    break
  end
  let tprevious = tedge
  let tnext = tedge + 100p
end
if (tpad < 0) | (tsampler < 0)
  echo "match: no run of two bits at the RX pad or the sampler"
  quit 1
end
let rough = tsampler - tpad

* Time every data edge at the sampler against its pad edge and its sampling clock
echo "match: RX data edges"
let data_sum = vector(2) * 0
let data_count = vector(2) * 0
let sample_sum = vector(4) * 0
let sample_count = vector(4) * 0
let tnext = tfrom + rough
while tnext < last_sdata
  let tedge = -1
  meas tran tedge when v(sdata)=$&half td=$&tnext cross=1
  if (tedge < 0) | (tedge >= last_clock)
    break
  end
  let tlook = tedge - rough - 250p
  if tlook >= last_rxd
    echo "match: no pad edge for the RX edge at $&tedge s"
    let failed = failed + 1
    break
  end
  let tpadedge = -1
  meas tran tpadedge when v(rxd)=$&half td=$&tlook cross=1
  let tp = -1
  meas tran tp when v(sckp)=$&half td=$&tedge rise=1
  let tn = -1
  meas tran tn when v(sckn)=$&half td=$&tedge rise=1
  if (tpadedge < 0) | (tpadedge > tlook + 500p) | (tp < 0) | (tn < 0)
    echo "match: no pad edge or sampling clock for the RX edge at $&tedge s"
    let failed = failed + 1
    break
  end
  let tafter = tedge + 20p
  meas tran vdata find v(sdata) at=$&tafter
  let falling = 0
  if vdata < half
    let falling = 1
  end
  let data_sum[falling] = data_sum[falling] + tedge - tpadedge
  let data_count[falling] = data_count[falling] + 1
  let index = falling
  let tclock = tp
  if tn < tp
    let index = index + 2
    let tclock = tn
  end
  let error = tclock - tedge - 250p
  if abs(error) > 125p
    echo "match: the sampling clock is $&error s from the RX edge at $&tedge s"
    let failed = failed + 1
  end
  let sample_sum[index] = sample_sum[index] + error
  let sample_count[index] = sample_count[index] + 1
  let tnext = tedge + 100p
end

* Time the clock legs from the RX pads to the samplers
echo "match: RX clock edges"
let clock_sum = vector(2) * 0
let clock_count = vector(2) * 0
let leg = 0
while leg < 2
  let tnext = tfrom + rough
  let tend = last_sckp
  let tpadlast = last_rxckp
  if leg = 1
    let tend = last_sckn
    let tpadlast = last_rxckn
  end
  while tnext < tend
    let tedge = -1
    if leg = 0
      meas tran tedge when v(sckp)=$&half td=$&tnext rise=1
    else
      meas tran tedge when v(sckn)=$&half td=$&tnext rise=1
    end
    let tlook = tedge - rough - 250p
    if (tedge < 0) | (tlook >= tpadlast)
      echo "match: no pad crossing for the clock edge at $&tedge s"
      let failed = failed + 1
      break
    end
    let tpadedge = -1
    if leg = 0
      meas tran tpadedge when v(rxckp)=v(rxckn) td=$&tlook rise=1
    else
      meas tran tpadedge when v(rxckn)=v(rxckp) td=$&tlook rise=1
    end
    if (tpadedge < 0) | (tpadedge > tlook + 500p)
      echo "match: no pad crossing for the clock edge at $&tedge s"
      let failed = failed + 1
      break
    end
    let clock_sum[leg] = clock_sum[leg] + tedge - tpadedge
    let clock_count[leg] = clock_count[leg] + 1
    let tnext = tedge + 100p
  end
  let leg = leg + 1
end

* Every class needs two edges
let index = 0
while index < 4
  if (launch_count[index + 4] < 2) | (sample_count[index] < 2)
    echo "match: mission class $&index has too few edges"
    let failed = failed + 1
  end
  let index = index + 1
end
if (launch_count[0] < 2) | (launch_count[3] < 2)
  echo "match: too few training edges"
  let failed = failed + 1
end
if (data_count[0] < 2) | (data_count[1] < 2) | (clock_count[0] < 2) | (clock_count[1] < 2)
  echo "match: too few RX edges"
  let failed = failed + 1
end
if failed > 0
  echo "match: $&failed measurement(s) failed"
  quit 1
end
let train_edges = launch_count[0] + launch_count[1] + launch_count[2] + launch_count[3]
let mission_edges = launch_count[4] + launch_count[5] + launch_count[6] + launch_count[7]
let rx_edges = data_count[0] + data_count[1]
echo "match: $&train_edges training and $&mission_edges mission edges at the TX pads, $&rx_edges at the sampler"

* Launch error by mode, edge and leg, in ps
let launch_train_ps = (launch_sum[0] + launch_sum[1] + launch_sum[2] + launch_sum[3])
let launch_train_ps = launch_train_ps / (launch_count[0] + launch_count[1] + launch_count[2] + launch_count[3]) / 1p
let launch_mission_ps = (launch_sum[4] + launch_sum[5] + launch_sum[6] + launch_sum[7])
let launch_mission_ps = launch_mission_ps / (launch_count[4] + launch_count[5] + launch_count[6] + launch_count[7]) / 1p
let launch_train_rise_ckp_ps = launch_sum[0] / launch_count[0] / 1p
let launch_train_fall_ckn_ps = launch_sum[3] / launch_count[3] / 1p
let launch_mission_rise_ckp_ps = launch_sum[4] / launch_count[4] / 1p
let launch_mission_fall_ckp_ps = launch_sum[5] / launch_count[5] / 1p
let launch_mission_rise_ckn_ps = launch_sum[6] / launch_count[6] / 1p
let launch_mission_fall_ckn_ps = launch_sum[7] / launch_count[7] / 1p
let launch_error_ps = launch_worst / 1p
echo "launch_train_ps = $&launch_train_ps"
echo "launch_mission_ps = $&launch_mission_ps"
echo "launch_train_rise_ckp_ps = $&launch_train_rise_ckp_ps"
echo "launch_train_fall_ckn_ps = $&launch_train_fall_ckn_ps"
echo "launch_mission_rise_ckp_ps = $&launch_mission_rise_ckp_ps"
echo "launch_mission_fall_ckp_ps = $&launch_mission_fall_ckp_ps"
echo "launch_mission_rise_ckn_ps = $&launch_mission_rise_ckn_ps"
echo "launch_mission_fall_ckn_ps = $&launch_mission_fall_ckn_ps"
echo "launch_error_ps = $&launch_error_ps"

* RX path delays and clock against data, in ps
let data_rise_ps = data_sum[0] / data_count[0] / 1p
let data_fall_ps = data_sum[1] / data_count[1] / 1p
let ckp_delay_ps = clock_sum[0] / clock_count[0] / 1p
let ckn_delay_ps = clock_sum[1] / clock_count[1] / 1p
let path_rise_ckp_ps = ckp_delay_ps - data_rise_ps
let path_fall_ckp_ps = ckp_delay_ps - data_fall_ps
let path_rise_ckn_ps = ckn_delay_ps - data_rise_ps
let path_fall_ckn_ps = ckn_delay_ps - data_fall_ps
let skew_ps = max(max(abs(path_rise_ckp_ps), abs(path_fall_ckp_ps)), max(abs(path_rise_ckn_ps), abs(path_fall_ckn_ps)))
let leg_skew_ps = ckp_delay_ps - ckn_delay_ps
let leg_skew_abs_ps = abs(leg_skew_ps)
echo "data_rise_ps = $&data_rise_ps"
echo "data_fall_ps = $&data_fall_ps"
echo "ckp_delay_ps = $&ckp_delay_ps"
echo "ckn_delay_ps = $&ckn_delay_ps"
echo "path_rise_ckp_ps = $&path_rise_ckp_ps"
echo "path_fall_ckp_ps = $&path_fall_ckp_ps"
echo "path_rise_ckn_ps = $&path_rise_ckn_ps"
echo "path_fall_ckn_ps = $&path_fall_ckn_ps"
echo "skew_ps = $&skew_ps"
echo "leg_skew_ps = $&leg_skew_ps"
echo "leg_skew_abs_ps = $&leg_skew_abs_ps"

* Sampling clock against the data edge at the sampler, less 250 ps, in ps
let sample_rise_ckp_ps = sample_sum[0] / sample_count[0] / 1p
let sample_fall_ckp_ps = sample_sum[1] / sample_count[1] / 1p
let sample_rise_ckn_ps = sample_sum[2] / sample_count[2] / 1p
let sample_fall_ckn_ps = sample_sum[3] / sample_count[3] / 1p
echo "sample_rise_ckp_ps = $&sample_rise_ckp_ps"
echo "sample_fall_ckp_ps = $&sample_fall_ckp_ps"
echo "sample_rise_ckn_ps = $&sample_rise_ckn_ps"
echo "sample_fall_ckn_ps = $&sample_fall_ckn_ps"
.endc
.end
