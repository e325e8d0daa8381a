RX data path rise and fall split through the channel
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_data.spice
.include channel/stripline.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Launch
* 1 GHz square from a 30 ohm source with 50 ps edges, the driver's impedance and edge, is 1010 at 2 Gb/s.
* The line starts from a long low so that the first output edge pairs with the first launch edge.
vlaunch launch 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)

* Quiet neighbours, held low by their drivers and terminated like the lane
.subckt quiet_pair near far vdd vss
rsource near vss 30
xpadnear near vdd vss pad
xpadfar far vdd vss pad
rup vdd far 100
rdown far vss 100
.ends quiet_pair

* One channel and one RX for each code
.subckt rx_channel launch pad dout vdd vss en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
rsource launch near 30
xpadnear near vdd vss pad
xneighbour1 near1 far1 vdd vss quiet_pair
xneighbour2 near2 far2 vdd vss quiet_pair
xline near1 near near2 far1 pad far2 vss stripline3
xrx pad en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 dout vdd vss rx_data
* 30 fF: two sampler data inputs and their wire, by charge
cload dout vss 30f
.ends rx_channel

venable en 0 {vdd}
von on 0 {vdd}
voff off 0 0

* Code 0
xcode0 launch pad0 dout0 vdd vss en off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off rx_channel

* Code 7
xcode7 launch pad7 dout7 vdd vss en on on on on on on on off off off off off off off off off
+ off off off off off off off off off off off off off off off rx_channel

* Code 16
xcode16 launch pad16 dout16 vdd vss en on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off rx_channel

* Code 23
xcode23 launch pad23 dout23 vdd vss en on on on on on on on on on on on on on on on on
+ on on on on on on on off off off off off off off off rx_channel

* Code 31
xcode31 launch pad31 dout31 vdd vss en on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on rx_channel

* Factor the five channels with KLU
.options klu

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_value = $&supply_now
let start_now = v(dout16)
set start_value = $&start_now
* Allow 5 ps steps, since without a maximum ngspice steps at most 2 ps, the print step.
* With KLU this halves the run, and every figure stays within 0.5 ps.
tran 2p 12n 0 5p
setplot const
let supply = $supply_value
let half = supply / 2
let start = $start_value
setplot tran1

* Take edges 8 and 9 of each code, after the unit plates and the line have settled
let failed = 0
if start > half
  echo "rise_fall: dout starts high from a low line, the path inverts"
  let failed = failed + 1
end
let codes = vector(5)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 16
let codes[3] = 23
let codes[4] = 31
let splits = vector(5)
let pad_splits = vector(5)
let delays = vector(5)
let index = 0
while index < 5
  let code = codes[index]
  let rise_sum = 0
  let fall_sum = 0
  let pad_rise_sum = 0
  let pad_fall_sum = 0
  let edge = 8
  while edge <= 9
    let trise = -1
    let tfall = -1
    let prise = -1
    let pfall = -1
    meas tran trise trig v(launch) val=$&half rise=$&edge targ v(dout{$&code}) val=$&half rise=$&edge
    meas tran tfall trig v(launch) val=$&half fall=$&edge targ v(dout{$&code}) val=$&half fall=$&edge
    meas tran prise trig v(pad{$&code}) val=$&half rise=$&edge targ v(dout{$&code}) val=$&half rise=$&edge
    meas tran pfall trig v(pad{$&code}) val=$&half fall=$&edge targ v(dout{$&code}) val=$&half fall=$&edge
    if (trise <= 0) | (tfall <= 0) | (trise > 2e-9) | (tfall > 2e-9) | (prise <= 0) | (pfall <= 0)
      echo "rise_fall: code $&code edge $&edge did not pair"
      let failed = failed + 1
    end
    let rise_sum = rise_sum + trise
    let fall_sum = fall_sum + tfall
    let pad_rise_sum = pad_rise_sum + prise
    let pad_fall_sum = pad_fall_sum + pfall
    let edge = edge + 1
  end
  let splits[index] = (fall_sum - rise_sum) * 0.5e12
  let pad_splits[index] = (pad_fall_sum - pad_rise_sum) * 0.5e12
  let delays[index] = (fall_sum + rise_sum) * 0.25e12
  echo "code $&code: launch to dout rise $&rise_sum fall $&fall_sum (two edges each)"
  let index = index + 1
end

* Report
let split_code0_ps = splits[0]
let split_code7_ps = splits[1]
let split_code16_ps = splits[2]
let split_code23_ps = splits[3]
let split_code31_ps = splits[4]
let split_pad_code16_ps = pad_splits[2]
let split_max_ps = vecmax(abs(splits))
let delay_code16_ps = delays[2]
echo "split_code0_ps = $&split_code0_ps"
echo "split_code7_ps = $&split_code7_ps"
echo "split_code16_ps = $&split_code16_ps"
echo "split_code23_ps = $&split_code23_ps"
echo "split_code31_ps = $&split_code31_ps"
echo "split_pad_code16_ps = $&split_pad_code16_ps"
echo "split_max_ps = $&split_max_ps"
echo "delay_code16_ps = $&delay_code16_ps"
echo "failed_measures = $&failed"
.endc
.end
