saulane zcal table, driver and replica impedance at every code, supply and temperature
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/tx_driver.spice

* Supply, data and phase levels
vdd vdd 0 {vdd}
vphase phase 0 0
bdata data_src 0 v = v(vdd) * (1 - v(phase))
rdata data_src data 50
ven en 0 {vdd}
bpulldown pulldown 0 v = v(vdd) * v(phase)
vswap swap 0 0
vck ck 0 0

* Code bits from one swept level, shared by the driver and the replica
vcode code 0 0
bbit0 bit0 0 v = v(vdd) * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bbit1 bit1 0 v = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bbit2 bit2 0 v = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bbit3 bit3 0 v = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bbit4 bit4 0 v = v(vdd) * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))

* Driver pad held at mid-rail
vout out 0 {vdd/2}
xdrv data bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 out vdd 0 tx_driver

* Replica with zq and the pull-down node held at mid-rail
vzq zq 0 {vdd/2}
vmid mid 0 {vdd/2}
xrep zq mid ck en pulldown swap bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 comp vdd 0 zcal_replica

.control
set num_threads=1
* A shunt of 1 Tohm at every node, because the strings of off legs left the matrix singular
option rshunt=1e12
let supplies = vector(3)
let supplies[0] = 1.14
let supplies[1] = 1.2
let supplies[2] = 1.26
let temperatures = vector(3)
let temperatures[0] = -40
let temperatures[1] = 25
let temperatures[2] = 125
let rows = 0

echo "zcal_table: sweeping 32 codes at 3 supplies and 3 temperatures"
let t_index = 0
while t_index < 3
  let temp_c = temperatures[t_index]
  option temp = $&temp_c
  let v_index = 0
  while v_index < 3
    let supply = supplies[v_index]
    let half = supply / 2
    alter vdd dc = $&supply
    alter ven dc = $&supply
    alter vout dc = $&half
    alter vzq dc = $&half
    alter vmid dc = $&half

    * Sweep the codes in the pull-up phase, then in the pull-down phase
    * The mid-rail source carries the second pull-up's current less the pull-down's.
    dc vcode 0 31 1 vphase 0 1 1
    let codes = v(code)
    let driver_amps = i(vout)
    let zq_amps = i(vzq)
    let mid_amps = i(vmid)

    * Print one row a code
    let code = 0
    while code < 32
      let code_read = floor(codes[code] + 0.5)
      let z1 = half / driver_amps[code]
      let z2 = -half / driver_amps[code + 32]
      let z3 = half / zq_amps[code]
      let z4 = half / (zq_amps[code] - mid_amps[code + 32])
      echo "zcal_row $&code_read $&supply $&temp_c $&z1 $&z2 $&z3 $&z4"
      let const.rows = const.rows + 1
      let code = code + 1
    end
    destroy all
    let v_index = v_index + 1
  end
  let t_index = t_index + 1
end
echo "zcal_rows = $&rows"
.endc
.end
