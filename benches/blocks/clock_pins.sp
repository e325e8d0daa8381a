saulane clock pin load cell against a lane's clock pins
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/rx_back.spice

* Supply
vdd vdd 0 {vdd}

* Leg clocks through 50 ohm into clock leaves
vckp ckpgen 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vckn ckngen 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
rckp ckpgen ckpin 50
rckn ckngen cknin 50

* A lane's back end on two leaves, the charge taken through zero-volt sources
xleafp1 ckpin ckpd1 vdd 0 delay_inverter
xleafn1 cknin cknd1 vdd 0 delay_inverter
vmp1 ckpd1 ckp1 0
vmn1 cknd1 ckn1 0
vdin din 0 {vdd}
vrst rst 0 0
xback din ckp1 ckn1 rst q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd 0 rx_back

* The load cell on two more
xleafp2 ckpin ckpd2 vdd 0 delay_inverter
xleafn2 cknin cknd2 vdd 0 delay_inverter
vmp2 ckpd2 ckp2 0
vmn2 cknd2 ckn2 0
xloadp ckp2 vdd 0 clock_load
xloadn ckn2 vdd 0 clock_load

.tran 1p 10.5n 0 5p

.control
set num_threads=1
run
let failed = 0
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n

* Charge of each edge from 7.5 ns on, as an equivalent capacitance
* Each window holds one edge of one leg and no edge of the other.
let qp1 = integ(i(vmp1))
let qn1 = integ(i(vmn1))
let qp2 = integ(i(vmp2))
let qn2 = integ(i(vmn2))
let worst = 0
foreach pair p1:p2 n1:n2
  strcmp isp $pair p1:p2
  if $isp = 0
    let qreal = qp1
    let qload = qp2
    let trise = 8.5n
  else
    let qreal = qn1
    let qload = qn2
    let trise = 9n
  end
  let tfall = trise + 0.5n
  foreach edge rise fall
    strcmp isrise $edge rise
    if $isrise = 0
      let from = trise - 0.1n
    else
      let from = tfall - 0.1n
    end
    let to = from + 0.4n
    meas tran real_from find qreal at=$&from
    meas tran real_to find qreal at=$&to
    meas tran load_from find qload at=$&from
    meas tran load_to find qload at=$&to
    let creal = abs(real_to - real_from) / vsupply / 1f
    let cload = abs(load_to - load_from) / vsupply / 1f
    let error = 100 * (cload - creal) / creal
    if creal < 5
      let failed = failed + 1
    end
    if abs(error) > abs(worst)
      let worst = error
    end
    echo "clock_pins: $pair $edge lane pins $&creal fF, load cell $&cload fF, $&error %"
  end
end
let charge_error_pct = worst
echo "charge_error_pct = $&charge_error_pct"
echo "failed_measures = $&failed"
.endc
.end
