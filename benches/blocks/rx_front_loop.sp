Front end threshold trim loop gain
.include header.spice
.include cells_open.spice
.include levels/params.spice

* The run folder's cells_open.spice holds rx_frontend_open, the front end with the replica trim source's
* gate brought out as trimr (make frontend-loop writes it from cells.spice).

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}

* Front end from a 25 ohm source at mid-rail
vsource source 0 {vdd/2}
rsource source input 25
xfront input en out vdd vss trimr rx_frontend_open
xload1 load out vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xload2 load out vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
cwire out vss 3f

* Loop break
* The inductor closes the loop at DC and opens it above a millihertz, and the capacitor injects the test
* signal at the replica trim source's gate, whose own capacitance stays on the driven side.
lbreak xfront.trim trimr 1e6
cinject inject trimr 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let trim_v = v(xfront.trim)
let repout_v = v(xfront.repout)
let ref_v = v(xfront.ref)
let loop_error_mv = (repout_v - ref_v) * 1e3
echo "trim_v = $&trim_v"
echo "loop_error_mv = $&loop_error_mv"
let tail_ua = @n.xfront.xm25.nsg13_lv_nmos[ids] * 1e6
echo "amplifier_tail_ua = $&tail_ua"

* Return ratio over frequency
ac dec 50 1e3 1e10
let loop_gain = -v(xfront.trim) / v(trimr)
let magnitude = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let dc_gain_db = magnitude[0]
let crossover = -1
let phase_at_crossover = -1000
meas ac crossover when magnitude=0 fall=1
meas ac phase_at_crossover find phase_deg at=$&crossover
let failed = 0
if (crossover < 0) | (phase_at_crossover < -999) | (dc_gain_db < 20)
  let failed = 1
end
let crossover_mhz = crossover / 1e6
let phase_margin_deg = 180 + phase_at_crossover
echo "loop_dc_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "failed_measures = $&failed"
.endc
.end
