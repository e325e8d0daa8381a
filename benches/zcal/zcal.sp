saulane zcal, the calibration logic searching on the transistor replica
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice

* Logic in d_cosim, bridged to the searches
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* The VVP path is relative to the run folder, because ngspice lowercases a path with capitals here
.model zcal_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=20p
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* One search: the replica, the zq pad and the off-chip resistor
.subckt zcal_search clk busy done fail swap_src pulldown_src pu4_src pu3_src pu2_src pu1_src pu0_src
+ pd4_src pd3_src pd2_src pd1_src pd0_src comp vdd vss rzq=300

* Logic outputs into the replica through 200 ohm
ren busy en 200
rswap swap_src swap 200
rpulldown pulldown_src pulldown 200
rpu0 pu0_src pu0 200
rpu1 pu1_src pu1 200
rpu2 pu2_src pu2 200
rpu3 pu3_src pu3 200
rpu4 pu4_src pu4 200
rpd0 pd0_src pd0 200
rpd1 pd1_src pd1 200
rpd2 pd2_src pd2 200
rpd3 pd3_src pd3 200
rpd4 pd4_src pd4 200

* Replica, zq pad and the 1% resistor with its board trace
xrep zq mid clk en pulldown swap pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 comp vdd vss zcal_replica
xpad zq vdd vss pad
cboard zq vss 2p
rzq zq vss {rzq}
.ends zcal_search

* Supply
vdd vdd 0 {vdd}

* Word clock, 125 MHz through 50 ohm with 50 ps edges, buffered by a kit cell
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
rclk clk_src clk_in 50
xclkbuf clk clk_in vdd 0 sg13g2_buf_4
cclk clk 0 {wire_scale*20f}

* Logic reset
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rrst rst_src rst 1k

* Searches and their logic
@SEARCHES@

.tran 20p @STOP@ 0 1n
.control
set num_threads=1
* A shunt of 1 Tohm at every node, because the strings of off legs left the matrix singular
option rshunt=1e12
* Gear steps and ngspice's own truncation tolerance. With trapezoidal steps fast sample 5 stopped on
* a timestep too small in the zq pad's ESD diode; Gear costs about 25% more CPU.
option klu
option method=gear
run
let last = length(time) - 1
foreach node @NODES@
  let value = v({$node})[last]
  echo "final $node = $&value"
end
.endc
.end
