* TX forwarded clock leg spacing and launch offset
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_lane.spice
.include levels/tx_clock.spice
.include zcal_codes.spice

.param tstop=16.5n

* Supply
vdd vdd 0 {vdd}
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

* Fixed word 00111001, repeated
* Its edges are rising and falling on both the even and the odd bits, so every launch class is timed.
vw0 w0s 0 0
vw1 w1s 0 0
vw2 w2s 0 {vdd}
vw3 w3s 0 {vdd}
vw4 w4s 0 {vdd}
vw5 w5s 0 0
vw6 w6s 0 0
vw7 w7s 0 {vdd}
rw0 w0s d0 1k
rw1 w1s d1 1k
rw2 w2s d2 1k
rw3 w3s d3 1k
rw4 w4s d4 1k
rw5 w5s d5 1k
rw6 w6s d6 1k
rw7 w7s d7 1k

* Clock, never parked, and one data lane
xclock clk0 clk90 0 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp txckn
+ c500 c500b c250 c250b clk250 clk125 vdd 0 tx_clock
xlane d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 c500 c500b c250 c250b train
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd 0 tx_lane
cl125 clk125 0 10f

* Far-end pads, 50 ohm to mid-rail with 125 fF
rtd txd vterm 50
ctd txd 0 125f
rtp txckp vterm 50
ctp txckp 0 125f
rtn txckn vterm 50
ctn txckn 0 125f

* Divider start state
.ic v(xclock.xdiv.m1x)={vdd} v(xclock.xdiv.s1x)=0 v(xclock.xdiv.m2x)={vdd} v(xclock.xdiv.s2x)=0 v(xclock.xdiv.m3x)={vdd} v(xclock.xdiv.s3x)=0

.tran 2p {tstop} 0 10p

.control
set num_threads=1
echo "tx_clock_spacing: transient"
run

* Reference levels
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
if vsupply < 0.5
  echo "tx_clock_spacing: no supply"
  quit 1
end
let half = vsupply / 2
let tbegin = 6.1n
let tend = 13.6n

* Time every CKP rise to the next CKN rise and that CKN rise to the next CKP rise
echo "tx_clock_spacing: leg spacing at the pads"
let spacing_sum = 0
let spacing_min = 1
let spacing_max = -1
let back_sum = 0
let cycles = 0
let tnext = tbegin
while cycles < 6
  let tp = -1
  meas tran tp when v(txckp)=$&half rise=1 td=$&tnext
  let tn = -1
  meas tran tn when v(txckn)=$&half rise=1 td=$&tp
  let tq = -1
  meas tran tq when v(txckp)=$&half rise=1 td=$&tn
  if (tp < 0) | (tn < 0) | (tq < 0)
    break
  end
  let spacing = tn - tp
  let spacing_sum = spacing_sum + spacing
  let back_sum = back_sum + tq - tn
  if spacing < spacing_min
    let spacing_min = spacing
  end
  if spacing > spacing_max
    let spacing_max = spacing
  end
  let cycles = cycles + 1
  let tnext = tq - 100p
end
if cycles < 6
  echo "tx_clock_spacing: only $&cycles clock cycles found"
  quit 1
end
let ck_spacing_tx_ps = spacing_sum / cycles / 1p
let ck_spacing_tx_min_ps = spacing_min / 1p
let ck_spacing_tx_max_ps = spacing_max / 1p
let ck_spacing_back_ps = back_sum / cycles / 1p
echo "clock_cycles = $&cycles"
echo "ck_spacing_tx_ps = $&ck_spacing_tx_ps"
echo "ck_spacing_tx_min_ps = $&ck_spacing_tx_min_ps"
echo "ck_spacing_tx_max_ps = $&ck_spacing_tx_max_ps"
echo "ck_spacing_back_ps = $&ck_spacing_back_ps"

* Time the CKN fall to the next CKP fall and the pair's crossings over the same cycles
* The RX pads see both legs through the differential termination, so the falls also move its edges.
let fall_sum = 0
let cross_sum = 0
let index = 0
let tnext = tbegin
while index < cycles
  meas tran tfn when v(txckn)=$&half fall=1 td=$&tnext
  meas tran tfp when v(txckp)=$&half fall=1 td=$&tfn
  meas tran tcp when v(txckp)=v(txckn) rise=1 td=$&tnext
  meas tran tcn when v(txckn)=v(txckp) rise=1 td=$&tcp
  let fall_sum = fall_sum + tfp - tfn
  let cross_sum = cross_sum + tcn - tcp
  let index = index + 1
  let tnext = tcn + 400p
end
let ck_fall_spacing_tx_ps = fall_sum / cycles / 1p
let ck_cross_spacing_tx_ps = cross_sum / cycles / 1p
echo "ck_fall_spacing_tx_ps = $&ck_fall_spacing_tx_ps"
echo "ck_cross_spacing_tx_ps = $&ck_cross_spacing_tx_ps"

* Time each leg's path stage by stage in one cycle, from the clk90 edge that launches it
let tlast = tbegin + 2n
meas tran tin_rise when v(clk90)=$&half rise=1 td=$&tlast
meas tran tbuf_p when v(xclock.clk90p)=$&half rise=1 td=$&tin_rise
meas tran tn90_p when v(xclock.xselp.n90)=$&half fall=1 td=$&tin_rise
meas tran ts_p when v(xclock.xselp.s)=$&half rise=1 td=$&tin_rise
meas tran tsel_p when v(xclock.selp)=$&half rise=1 td=$&tin_rise
meas tran tmux_p when v(xclock.ckp)=$&half rise=1 td=$&tin_rise
meas tran tpad_p when v(txckp)=$&half rise=1 td=$&tin_rise
meas tran tin_fall when v(clk90)=$&half fall=1 td=$&tin_rise
meas tran tbuf_n when v(xclock.clk90n)=$&half fall=1 td=$&tin_fall
meas tran tn90_n when v(xclock.xseln.n90)=$&half rise=1 td=$&tin_fall
meas tran ts_n when v(xclock.xseln.s)=$&half fall=1 td=$&tin_fall
meas tran tsel_n when v(xclock.selnb)=$&half rise=1 td=$&tin_fall
meas tran tmux_n when v(xclock.ckn)=$&half rise=1 td=$&tin_fall
meas tran tpad_n when v(txckn)=$&half rise=1 td=$&tin_fall
let input_high_ps = (tin_fall - tin_rise) / 1p
let leg_p_buffer_ps = (tbuf_p - tin_rise) / 1p
let leg_p_select_ps = (tsel_p - tbuf_p) / 1p
let leg_p_mux_ps = (tmux_p - tsel_p) / 1p
let leg_p_driver_ps = (tpad_p - tmux_p) / 1p
let leg_n_buffer_ps = (tbuf_n - tin_fall) / 1p
let leg_n_select_ps = (tsel_n - tbuf_n) / 1p
let leg_n_mux_ps = (tmux_n - tsel_n) / 1p
let leg_n_driver_ps = (tpad_n - tmux_n) / 1p
let leg_n_less_p_ps = (tpad_n - tin_fall - tpad_p + tin_rise) / 1p
echo "input_high_ps = $&input_high_ps"
echo "leg_p_buffer_ps = $&leg_p_buffer_ps"
echo "leg_p_select_ps = $&leg_p_select_ps"
echo "leg_p_mux_ps = $&leg_p_mux_ps"
echo "leg_p_driver_ps = $&leg_p_driver_ps"
echo "leg_n_buffer_ps = $&leg_n_buffer_ps"
echo "leg_n_select_ps = $&leg_n_select_ps"
echo "leg_n_mux_ps = $&leg_n_mux_ps"
echo "leg_n_driver_ps = $&leg_n_driver_ps"
echo "leg_n_less_p_ps = $&leg_n_less_p_ps"

* Time every data edge against the next clock crossing, sorted by the leg that rises there
echo "tx_clock_spacing: launch offset"
let launch_sum = vector(2) * 0
let launch_count = vector(2) * 0
let launch_worst = 0
let edges = 0
let tnext = tbegin
while tnext < tend
  let tedge = -1
  meas tran tedge when v(txd)=$&half cross=1 td=$&tnext
  if tedge < 0
    break
  end
  let tc = -1
  meas tran tc when v(txckp)=v(txckn) cross=1 td=$&tedge
  if tc < 0
    break
  end
  let tafter = tc + 20p
  meas tran vckp find v(txckp) at=$&tafter
  meas tran vckn find v(txckn) at=$&tafter
  let leg = 0
  if vckn > vckp
    let leg = 1
  end
  let error = tc - tedge - 250p
  let launch_sum[leg] = launch_sum[leg] + error
  let launch_count[leg] = launch_count[leg] + 1
  if abs(error) > abs(launch_worst)
    let launch_worst = error
  end
  let edges = edges + 1
  let tnext = tedge + 100p
end
if (launch_count[0] < 2) | (launch_count[1] < 2)
  echo "tx_clock_spacing: data edges on CKP $&launch_count[0], on CKN $&launch_count[1]"
  quit 1
end
let launch_ckp_ps = launch_sum[0] / launch_count[0] / 1p
let launch_ckn_ps = launch_sum[1] / launch_count[1] / 1p
let launch_worst_ps = launch_worst / 1p
echo "data_edges = $&edges"
echo "launch_ckp_ps = $&launch_ckp_ps"
echo "launch_ckn_ps = $&launch_ckn_ps"
echo "launch_worst_ps = $&launch_worst_ps"
.endc
.end
