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

* input ramp through 50 ohm
* 80 mV in 160 ns up and down, so successive decisions are 0.5 mV apart
vinput inputgen 0 pwl(0 {vdd/2-0.04} 2n {vdd/2-0.04} 162n {vdd/2+0.04} 322n {vdd/2-0.04})
rinput inputgen din 50

* sampler and its SR latch
xsampler din ck vdd outp outn vdd vss sampler
xlatch outn outp q qb vdd vss sr_latch

* next stage estimate, the retime latch and its wire
cnext q vss 5f

.control
set num_threads=1
tran 5p 324n
echo "sampler_offset: ramp done"

* guard every measure against a stale value
let trise = -1
let tfall = -1
meas tran trise when v(q)=0.6 rise=1 from=5n
meas tran tfall when v(q)=0.6 fall=1 from=165n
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
meas tran vref avg v(xsampler.vref) from=5n to=320n
meas tran vdd_seen avg v(vdd) from=5n to=320n

* offset against the ideal half supply
let offset_up = (vrise - vdd_seen/2)*1000
let offset_down = (vfall - vdd_seen/2)*1000
let offset = (offset_up + offset_down)/2
echo "offset_up_mv = $&offset_up"
echo "offset_down_mv = $&offset_down"
echo "offset_mv = $&offset"
let vref_mv = (vref - vdd_seen/2)*1000
echo "vref_error_mv = $&vref_mv"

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
echo "decision_ps = $&decision"
.endc
.end
