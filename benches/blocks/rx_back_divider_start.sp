Receive divider start from every state
.include header.spice
.include cells.spice
.include levels/params.spice

.param first=0 second=0

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* 1 GHz ckp through 50 ohm
vckp ckpgen 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rckp ckpgen ckp 50

* divider with the deserialiser strobe and eight output flops as load
xdiv ckp clk250 vdd vss rx_divider
cload clk250 vss 40f

* force both toggle stages into one of their four states
.ic v(xdiv.xdiv1.s)={first*vdd} v(xdiv.xdiv1.m)={first*vdd}
+ v(xdiv.xdiv2.s)={second*vdd} v(xdiv.xdiv2.m)={second*vdd}

.control
set num_threads=1
let failures = 0
foreach state 0 1 2 3
  let first = $state - 2*floor($state/2)
  let second = floor($state/2)
  alterparam first = $&first
  alterparam second = $&second
  reset
  tran 10p 14n
  echo "divider_start: state $state simulated"

  * count clk250 periods after the first 2 ns
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when v(clk250)=0.6 rise=1 from=2n
  meas tran t2 when v(clk250)=0.6 rise=1 from=6n
  meas tran t3 when v(clk250)=0.6 rise=1 from=10n
  if t1 lt 0
    let failures = failures + 1
  end
  if t3 lt 0
    let failures = failures + 1
  end
  let period = (t3 - t1)/2*1e9
  echo "divider_start: state $state gives a clk250 period of $&period ns"
  if abs(period - 4) gt 0.05
    let failures = failures + 1
  end
end
echo "divider_start_failures = $&failures"
.endc
.end
