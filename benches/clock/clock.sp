saulane clock distribution at one supply and temperature
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/rx_clock.spice
.include levels/rx_back.spice

* Supply and temperature of this point
* They replace the corner's own .temp and vdd, and keep its process.
.temp @TEMP@
vdd vdd 0 @VDD@

* Forwarded clock, 30 ohm drivers with 100 ps edges, about the channel's at the RX pads
* Both legs start at mid-rail, so the front ends' trim loops start balanced.
.param half_supply={@VDD@/2}
vsrcp srcp 0 pwl(0 {half_supply} 0.1n {half_supply} 0.2n @VDD@ 0.6n @VDD@ 0.7n 0 1.1n 0 1.2n @VDD@) r=0.2n
vsrcn srcn 0 pwl(0 {half_supply} 0.1n {half_supply} 0.2n 0 0.6n 0 0.7n @VDD@ 1.1n @VDD@ 1.2n 0) r=0.2n
rsrcp srcp padp 30
rsrcn srcn padn 30

* Distribution, lane 0 at the far end
* Lane 0 has its own back end at the corner's point and a load cell at the others, where only the
* spread along the spine is read.
xclock padp padn ckp ckn vdd 0 rx_clock
vdin din 0 @VDD@
vrxrst rxrst_src 0 pwl(0 @VDD@ 0.2n @VDD@ 0.25n 0)
rrxrst rxrst_src rxrst 1k
@LANE0@

.tran 1p 8n 0 5p

.control
set num_threads=1
save v(padp) v(padn) v(ckp) v(ckn) v(xclock.ckp9) v(xclock.ckn9) v(xclock.ckp17) v(xclock.ckn17)
+ v(xclock.xslice.frontp) v(xclock.xslice.frontn) v(xclock.xslice.xbufferp.line4) v(xclock.xslice.xbuffern.line4)
+ v(xclock.xslice.spinep) v(xclock.xslice.spinen) v(xclock.xslice.xspines.sp0) v(xclock.xslice.xspines.sn0)
+ v(xclock.xslice.xspines.sp17) v(xclock.xslice.xspines.sn17)
run
let half = @VDD@ / 2
let failed = 0

* Time one edge of each leg through its stages, from 5 ns on
* The path is longer than a period, so each stage's edge is taken after the one before it.
foreach leg p n
  let tpad = -1
  strcmp other $leg p
  if $other = 0
    meas tran tpad when v(padp)=v(padn) rise=1 td=5n
  else
    meas tran tpad when v(padn)=v(padp) rise=1 td=5n
  end
  let tfront = -1
  let tline = -1
  let tcentre = -1
  let tend0 = -1
  let tend17 = -1
  let tfar = -1
  let tnear = -1
  let tother = -1
  meas tran tfront when v(xclock.xslice.front$leg)=$&half rise=1 td=$&tpad
  meas tran tline when v(xclock.xslice.xbuffer{$leg}.line4)=$&half rise=1 td=$&tfront
  meas tran tcentre when v(xclock.xslice.spine$leg)=$&half rise=1 td=$&tline
  meas tran tend0 when v(xclock.xslice.xspines.s{$leg}0)=$&half rise=1 td=$&tline
  meas tran tend17 when v(xclock.xslice.xspines.s{$leg}17)=$&half rise=1 td=$&tline
  meas tran tfar when v(ck$leg)=$&half rise=1 td=$&tcentre
  meas tran tnear when v(xclock.ck{$leg}9)=$&half rise=1 td=$&tcentre
  meas tran tother when v(xclock.ck{$leg}17)=$&half rise=1 td=$&tcentre
  if (tpad < 0) | (tfront < 0) | (tline < 0) | (tcentre < 0) | (tend0 < 0) | (tend17 < 0) | (tfar < 0) | (tnear < 0) | (tother < 0)
    let failed = failed + 1
  end
  let delay_{$leg} = (tfar - tpad) / 1p
  let spine_{$leg} = max(tend0, tend17) - tcentre
  let spread_{$leg} = (tother - tnear) / 1p
  let lane_spread_{$leg} = (tfar - tnear) / 1p

  * leaf levels over the last 3 ns
  meas tran far_low min v(ck$leg) from=5n to=8n
  meas tran far_high max v(ck$leg) from=5n to=8n
  meas tran near_low min v(xclock.ck{$leg}9) from=5n to=8n
  meas tran near_high max v(xclock.ck{$leg}9) from=5n to=8n
  let low_{$leg} = max(far_low, near_low)
  let high_{$leg} = min(far_high, near_high)
end

let ckp_delay_ps = delay_p
let ckn_delay_ps = delay_n
let leg_skew_ps = delay_p - delay_n
let leg_skew_abs_ps = abs(leg_skew_ps)
let spine_rc_ps = max(spine_p, spine_n) / 1p
let spread_ckp_ps = spread_p
let spread_ckn_ps = spread_n
let lane_spread_ckp_ps = lane_spread_p
let lane_spread_ckn_ps = lane_spread_n
let leaf_low_pct = 100 * max(low_p, low_n) / @VDD@
let leaf_high_pct = 100 * min(high_p, high_n) / @VDD@
echo "ckp_delay_ps = $&ckp_delay_ps"
echo "ckn_delay_ps = $&ckn_delay_ps"
echo "leg_skew_ps = $&leg_skew_ps"
echo "leg_skew_abs_ps = $&leg_skew_abs_ps"
echo "spine_rc_ps = $&spine_rc_ps"
echo "spread_ckp_ps = $&spread_ckp_ps"
echo "spread_ckn_ps = $&spread_ckn_ps"
echo "lane_spread_ckp_ps = $&lane_spread_ckp_ps"
echo "lane_spread_ckn_ps = $&lane_spread_ckn_ps"
echo "leaf_low_pct = $&leaf_low_pct"
echo "leaf_high_pct = $&leaf_high_pct"
echo "failed_measures = $&failed"
.endc
.end
