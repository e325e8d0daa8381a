Receive divider start from every state, through the reset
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

* reset released at 0.3 ns, while the clock is still low
vrst rstgen 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
rrst rstgen rst 1k

* divider with the deserialiser strobe and eight output flops as load
xdiv ckp rst clk250 vdd vss rx_divider
cload clk250 vss 40f

* force both toggle stages into one of their four states
.ic v(xdiv.xdiv1.s)={first*vdd} v(xdiv.xdiv1.m)={first*vdd}
+ v(xdiv.xdiv2.s)={second*vdd} v(xdiv.xdiv2.m)={second*vdd}

.control
set num_threads=1
set divider_failures = 0
foreach state 0 1 2 3
  let failures = $divider_failures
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
  echo "divider_start: state $state gives a clk250 period of $&period ns and a first rise at $&t1 s"
  if abs(period - 4) gt 0.05
    let failures = failures + 1
  end

  * every state must give the first state's phase
  if $state = 0
    set first_rise = $&t1
  end
  if abs(t1 - $first_rise) gt 10p
    echo "divider_start: state $state starts $&t1 s, not at $first_rise s"
    let failures = failures + 1
  end
  set divider_failures = $&failures
end
echo "divider_start_failures = $divider_failures"
.endc
.end
