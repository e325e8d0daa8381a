* TX driver impedance against code
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/tx_driver.spice

* Supply and data level
vdd vdd 0 {vdd}
vdata data_src 0 {vdd}
rdata data_src data 50

* Codes
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpd0 pd0 0 0
vpd1 pd1 0 0
vpd2 pd2 0 0
vpd3 pd3 0 0
vpd4 pd4 0 0

* Pad held at mid-rail
vout out 0 {vdd/2}
xdrv data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 out vdd 0 tx_driver

.control
set num_threads=1
let zup = vector(32)
let zdown = vector(32)
let share_up = vector(32)
let share_down = vector(32)

* Read the corner's supply for the code levels
let supply = vector(2)
op
let supply[0] = v(vdd)
destroy op1
let high = supply[0]

* Sweep the pull-up code with the data high
echo "tx_driver_z: pull-up sweep"
let code = 0
while code < 32
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  let level = bit0 * high
  alter vpu0 dc = $&level
  let level = bit1 * high
  alter vpu1 dc = $&level
  let level = bit2 * high
  alter vpu2 dc = $&level
  let level = bit3 * high
  alter vpu3 dc = $&level
  let level = bit4 * high
  alter vpu4 dc = $&level
  op
  let zup[code] = (v(vdd) - v(out)) / i(vout)
  let share_up[code] = (v(vdd) - v(xdrv.xmain.mp)) / (v(vdd) - v(out))
  destroy op1
  let code = code + 1
end

* Sweep the pull-down code with the data low
echo "tx_driver_z: pull-down sweep"
alter vdata dc = 0
let code = 0
while code < 32
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  let level = bit0 * high
  alter vpd0 dc = $&level
  let level = bit1 * high
  alter vpd1 dc = $&level
  let level = bit2 * high
  alter vpd2 dc = $&level
  let level = bit3 * high
  alter vpd3 dc = $&level
  let level = bit4 * high
  alter vpd4 dc = $&level
  op
  let zdown[code] = -v(out) / i(vout)
  let share_down[code] = v(xdrv.xmain.mn) / v(out)
  destroy op1
  let code = code + 1
end

* Pick the code nearest 30 ohm
let best_up = 0
let best_down = 0
let code = 1
while code < 32
  if abs(zup[code] - 30) < abs(zup[best_up] - 30)
    let best_up = code
  end
  if abs(zdown[code] - 30) < abs(zdown[best_down] - 30)
    let best_down = code
  end
  let code = code + 1
end
let z = zup[best_up]
echo "pullup_code = $&best_up"
echo "pullup_z = $&z"
let z = zup[0]
echo "pullup_z_code0 = $&z"
let z = zup[31]
echo "pullup_z_code31 = $&z"
let share = share_up[best_up]
echo "pullup_transistor_share = $&share"
let z = zdown[best_down]
echo "pulldown_code = $&best_down"
echo "pulldown_z = $&z"
let z = zdown[0]
echo "pulldown_z_code0 = $&z"
let z = zdown[31]
echo "pulldown_z_code31 = $&z"
let share = share_down[best_down]
echo "pulldown_transistor_share = $&share"
.endc
.end
