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
* The level steps through the codes in Gray order, so that one leg switches between points. Binary
* order switched up to ten legs at once and took 15% more Newton iterations.
.func level_bit(x, weight) = floor((x + 0.25) / weight) - 2 * floor((x + 0.25) / (2 * weight))
vcode code 0 0
bbit0 bit0 0 v = v(vdd) * abs(level_bit(v(code), 1) - level_bit(v(code), 2))
bbit1 bit1 0 v = v(vdd) * abs(level_bit(v(code), 2) - level_bit(v(code), 4))
bbit2 bit2 0 v = v(vdd) * abs(level_bit(v(code), 4) - level_bit(v(code), 8))
bbit3 bit3 0 v = v(vdd) * abs(level_bit(v(code), 8) - level_bit(v(code), 16))
bbit4 bit4 0 v = v(vdd) * level_bit(v(code), 16)

* Driver pad held at mid-rail
vout out 0 {vdd/2}
xdrv data bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 out vdd 0 tx_driver

* Replica with zq and the pull-down node held at mid-rail
vzq zq 0 {vdd/2}
vmid mid 0 {vdd/2}
xrep zq mid ck en pulldown swap bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 comp vdd 0 zcal_replica

.control
set num_threads=1
* A shunt of 1 Gohm at every node, because the strings of off legs left the matrix singular
* At 1 Tohm their nearly floating nodes took a third more Newton iterations, and at 1 Gohm the
* shunts move no impedance by more than 0.01 ohm.
option rshunt=1e9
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
      let level = floor(codes[code] + 0.5)
      let code_read = 0
      let weight = 1
      while weight < 32
        let bit_low = floor(level / weight) - 2 * floor(level / (2 * weight))
        let bit_high = floor(level / (2 * weight)) - 2 * floor(level / (4 * weight))
        let code_read = code_read + weight * abs(bit_low - bit_high)
        let weight = 2 * weight
      end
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
