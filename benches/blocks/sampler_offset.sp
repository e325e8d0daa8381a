Sampler offset by slow ramp
.include header.spice
.include cells.spice
.include levels/params.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* 1 GHz clock through 50 ohm
vclock clockgen 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rclock clockgen ck 50

* input ramps through 50 ohm, one source for each pass
* The first pass (fine=0) ramps 0.5 mV a decision to 5 ns, then 4 mV a decision up to 40 mV and
* down to -40 mV. The second pass (fine=1) holds 30 ns 10 mV below the rising trip, rises 18 mV at
* 0.5 mV a decision, jumps 10 mV above the falling trip, holds 14 ns and falls 18 mV at 0.5 mV a
* decision. Its ramps start on whole nanoseconds at levels 0.5 mV apart from -40 mV up and from 40 mV
* down, so its decisions see the input levels of one 160 ns ramp each way.
* The holds are long because the kickback takes the reference about 17 mV down at the first clock
* edges and it settles over some 40 ns. With a 10 ns hold one sample's rising trip came 0.5 mV low.
* The same settling made a rising trip near -25 mV read 4.75 mV low in the first pass, and at slow the
* falling trip read 3.25 mV high, so each fine ramp runs 8 mV past its coarse trip.
.param fine=0 up_start=-0.04 down_start=0.04
vcoarse inputmid 0 pwl(0 {(1-fine)*(vdd/2-0.04)} 2n {(1-fine)*(vdd/2-0.04)} 5n {(1-fine)*(vdd/2-0.0385)}
+ 24.625n {(1-fine)*(vdd/2+0.04)} 27.625n {(1-fine)*(vdd/2+0.0385)} 47.25n {(1-fine)*(vdd/2-0.04)})
vfine inputgen inputmid pwl(0 {fine*(vdd/2+up_start)} 30n {fine*(vdd/2+up_start)} 66n {fine*(vdd/2+up_start+0.018)}
+ 67n {fine*(vdd/2+down_start)} 81n {fine*(vdd/2+down_start)} 117n {fine*(vdd/2+down_start-0.018)})
rinput inputgen din 50

* sampler and its SR latch
xsampler din ck vdd outp outn vdd vss sampler
xlatch outn outp q qb vdd vss sr_latch

* next stage estimate, the retime latch and its wire
cnext q vss 5f

.control
set num_threads=1

* Find both trips to 4 mV
tran 5p 48n
echo "sampler_offset: coarse ramp done"
let trise = -1
let tfall = -1
meas tran trise when v(q)=0.6 rise=1 from=5n
meas tran tfall when v(q)=0.6 fall=1 from=27.625n
if trise < 0
  echo "sampler_offset: no rising decision, offset not measured"
  quit 1
end
if tfall < 0
  echo "sampler_offset: no falling decision, offset not measured"
  quit 1
end
* Read the ramp at the clock edge that made each decision
* At the latch's crossing, about 220 ps later, the sampler's kickback still moves din through the
* 50 ohm source by up to 5 mV. The clock crosses mid-rail 215 ps into each 1 ns period.
let tedge_rise = floor((trise - 215p)/1n)*1n + 215p
let tedge_fall = floor((tfall - 215p)/1n)*1n + 215p
meas tran vrise find v(inputgen) at=$&tedge_rise
meas tran vfall find v(inputgen) at=$&tedge_fall
meas tran vref avg v(xsampler.vref) from=5n to=47n
meas tran vdd_seen avg v(vdd) from=5n to=47n
let coarse_up = vrise - vdd_seen/2
let coarse_down = vfall - vdd_seen/2
let coarse_up_mv = coarse_up*1000
let coarse_down_mv = coarse_down*1000
echo "sampler_offset: coarse trips $&coarse_up_mv mV rising and $&coarse_down_mv mV falling"
let vref_mv = (vref - vdd_seen/2)*1000

* decision time about 40 mV below the reference
let half = vdd_seen/2
let tclock = -1
let tdecide = -1
meas tran tclock when v(ck)=$&half rise=1 from=2n
if tclock < 0
  echo "sampler_offset: no clock edge after 2 ns"
  quit 1
end
meas tran tdecide when v(outp)=$&half fall=1 from=$&tclock
if tdecide < 0
  echo "sampler_offset: no decision after the clock edge at $&tclock"
  quit 1
end
let decision = (tdecide - tclock)*1e12
if decision > 500
  echo "sampler_offset: first decision after 2 ns took $&decision ps, more than the half period"
  quit 1
end
set coarse_plot = "$curplot"

* Start the fine ramps 10 mV short of each trip, on the 0.5 mV grid
let up_start = -0.04 + 0.0005*floor((coarse_up + 0.03)/0.0005)
let down_start = 0.04 - 0.0005*floor((0.03 - coarse_down)/0.0005)
alterparam fine = 1
alterparam up_start = $&up_start
alterparam down_start = $&down_start
reset
tran 5p 118n
echo "sampler_offset: fine ramps done"

* Check each fine ramp starts on the right side of its trip
* Start each guard beyond the rails, so that a failed measure fails the check
let below = 2
let above = -1
meas tran below find v(q) at=29.5n
meas tran above find v(q) at=80.5n
if below > 0.6
  echo "sampler_offset: the fine rising ramp started above the trip"
  quit 1
end
if above < 0.6
  echo "sampler_offset: the fine falling ramp started below the trip"
  quit 1
end
let trise = -1
let tfall = -1
meas tran trise when v(q)=0.6 rise=1 from=30n to=66n
meas tran tfall when v(q)=0.6 fall=1 from=81n to=117n
if trise < 34n | tfall < 85n
  echo "sampler_offset: a fine ramp found no trip after its first 2 mV"
  quit 1
end
let tedge_rise = floor((trise - 215p)/1n)*1n + 215p
let tedge_fall = floor((tfall - 215p)/1n)*1n + 215p
meas tran vrise find v(inputgen) at=$&tedge_rise
meas tran vfall find v(inputgen) at=$&tedge_fall
let vdd_seen = {$coarse_plot}.vdd_seen

* offset against the ideal half supply
let offset_up = (vrise - vdd_seen/2)*1000
let offset_down = (vfall - vdd_seen/2)*1000
let offset = (offset_up + offset_down)/2
let vref_mv = {$coarse_plot}.vref_mv
let decision = {$coarse_plot}.decision
echo "offset_up_mv = $&offset_up"
echo "offset_down_mv = $&offset_down"
echo "offset_mv = $&offset"
echo "vref_error_mv = $&vref_mv"
echo "decision_ps = $&decision"
.endc
.end
