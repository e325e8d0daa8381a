RX termination and front end bias
.include header.spice
.include cells.spice
.include levels/params.spice

* Supplies, split per block
vvdd vdd 0 {vdd}
vvss vss 0 0
vtermsupply vdd vdd_term 0
vfrontsupply vdd vdd_front 0

* Termination probed at the pad
venable en 0 {vdd}
vprobe pad 0 {vdd/2}
xterm pad en vdd_term vss rx_termination

* Front end from a 25 ohm source, the terminated pad's own impedance
vsource source 0 dc {vdd/2} ac 1
rsource source input 25
xfront input en out vdd_front vss rx_frontend

* Load of the first deskew input inverter and wire
xload1 load out vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xload2 load out vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
cwire out vss 3f

.control
set num_threads=1

* Termination resistance around mid-rail
op
let term_mid_v = v(pad)
let term_current_ma = i(vtermsupply) * 1e3
let amp_bias_v = v(xfront.amp)
let front_current_ua = i(vfrontsupply) * 1e6
echo "term_current_ma = $&term_current_ma"
echo "front_amp_bias_v = $&amp_bias_v"
echo "front_current_ua = $&front_current_ua"
dc vprobe 0.5 0.7 0.1
let term_ohm = -0.2 / (i(vprobe)[2] - i(vprobe)[0])
echo "term_ohm = $&term_ohm"
set term_value = $&term_ohm

* Front end gain and bandwidth
ac dec 40 1e7 2e10
let gain = abs(v(xfront.amp) / v(input))
let gain_low = -1
let bandwidth = -1
meas ac gain_low find gain at=1e8
meas ac bandwidth when gain=0.707*gain_low fall=1
let bandwidth_ghz = bandwidth / 1e9
echo "front_gain = $&gain_low"
echo "front_bandwidth_ghz = $&bandwidth_ghz"
let failed = 0
if (gain_low <= 0) | (bandwidth <= 0) | ($term_value <= 0)
  let failed = 1
end
set failed_value = $&failed

* Idle currents with the enable low
alter venable dc = 0
op
let term_idle_ua = i(vtermsupply) * 1e6
let front_idle_ua = i(vfrontsupply) * 1e6
echo "term_idle_ua = $&term_idle_ua"
echo "front_idle_ua = $&front_idle_ua"
echo "failed_measures = $failed_value"
.endc
.end
