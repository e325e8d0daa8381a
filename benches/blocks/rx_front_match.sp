RX clock path against data path at the mid code
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_data.spice
.include levels/rx_clock.spice

* Supplies, split to read each path's current
vvdd vdd 0 {vdd}
vvss vss 0 0
vdata vdd vdd_data 0
vclock vdd vdd_clock 0

* Pad sources
* 30 ohm and 50 ps edges as the TX driver, 672 mV open circuit for about 420 mV at a 50 ohm pad.
* The data pad and the clock legs carry the same 1 GHz waveform.
.param low={vdd/2-0.336} high={vdd/2+0.336}
vdsrc dsrc 0 pulse({low} {high} 1n 50p 50p 450p 1n)
rdsrc dsrc pad 30
vpsrc psrc 0 pulse({low} {high} 1n 50p 50p 450p 1n)
rpsrc psrc padp 30
vnsrc nsrc 0 pulse({high} {low} 1n 50p 50p 450p 1n)
rnsrc nsrc padn 30

* Data path at code 16
* Units t1 to t16 on, t17 to t31 off
xdata pad en on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off dout vdd_data vss rx_data
ven en 0 {vdd}
von on 0 {vdd}
voff off 0 0

* Clock path
xclock padp padn ckp ckn vdd_clock vss rx_clock

* Sampler loads
* dout 20 fF: two sampler data inputs (about 8 fF each) and 4 fF of wire
* ckp 20 fF: sampler clock, divider and latch with wire; ckn 15 fF: sampler clock and latch
cdout dout vss 20f
cckp ckp vss 20f
cckn ckn vss 15f

.control
set num_threads=1
op
let half_now = v(vdd) / 2
set half = $&half_now
tran 2p 12n

* Delays on the eighth period, counted from a quiet start so each output edge pairs with its own pad edge
let data_rise = -1
let data_fall = -1
let ckp_rise = -1
let ckn_rise = -1
let idata = -1
let iclock = -1
let dout_high = -1
let dout_low = -1
let ckp_high = -1
let ckp_low = -1
meas tran data_rise trig v(pad) val=$half rise=8 targ v(dout) val=$half rise=8
meas tran data_fall trig v(pad) val=$half fall=8 targ v(dout) val=$half fall=8
meas tran ckp_rise trig v(padp) val=$half rise=8 targ v(ckp) val=$half rise=8
meas tran ckn_rise trig v(padn) val=$half rise=8 targ v(ckn) val=$half rise=8
meas tran idata avg i(vdata) from=6n to=12n
meas tran iclock avg i(vclock) from=6n to=12n
meas tran dout_high max v(dout) from=6n to=12n
meas tran dout_low min v(dout) from=6n to=12n
meas tran ckp_high max v(ckp) from=6n to=12n
meas tran ckp_low min v(ckp) from=6n to=12n

* Report
let failed = 0
if (data_rise <= 0) | (data_fall <= 0) | (ckp_rise <= 0) | (ckn_rise <= 0)
  let failed = 1
end
if (idata <= 0) | (iclock <= 0) | (dout_high < 0) | (ckp_high < 0)
  let failed = 1
end
let data_delay_ps = (data_rise + data_fall) * 0.5e12
let data_rise_ps = data_rise * 1e12
let data_fall_ps = data_fall * 1e12
let ckp_delay_ps = ckp_rise * 1e12
let ckn_delay_ps = ckn_rise * 1e12
let path_match_ps = ckp_delay_ps - data_delay_ps
let leg_skew_ps = ckp_delay_ps - ckn_delay_ps
let data_current_ma = idata * 1e3
let clock_current_ma = iclock * 1e3
echo "data_rise_ps = $&data_rise_ps"
echo "data_fall_ps = $&data_fall_ps"
echo "data_delay_ps = $&data_delay_ps"
echo "ckp_delay_ps = $&ckp_delay_ps"
echo "ckn_delay_ps = $&ckn_delay_ps"
echo "path_match_ps = $&path_match_ps"
echo "leg_skew_ps = $&leg_skew_ps"
echo "data_current_ma = $&data_current_ma"
echo "clock_current_ma = $&clock_current_ma"
echo "failed_measures = $&failed"
.endc
.end
