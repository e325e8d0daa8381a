saulane zcal, driver impedance at the codes found
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/tx_driver.spice

* Supply and data level
vdd vdd 0 {vdd}
vdata data_src 0 {vdd}
rdata data_src data 50

* Drivers at the codes, pads held at mid-rail
@DRIVERS@

.control
set num_threads=1

* Pull-ups with the data high
op
foreach name @NAMES@
  let z = (v(vdd) - v(out_{$name})) / i(vout_{$name})
  echo "pullup_ohm_$name = $&z"
end
destroy op1

* Pull-downs with the data low
alter vdata dc = 0
op
foreach name @NAMES@
  let z = -v(out_{$name}) / i(vout_{$name})
  echo "pulldown_ohm_$name = $&z"
end
.endc
.end
