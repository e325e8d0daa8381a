Receive back end with PRBS7 and a clock phase sweep
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/rx_back.spice

.param dphase=0

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* 1 GHz clock legs through 50 ohm
* ckp crosses mid-rail at 0.25 ns plus the phase offset, the centre of bit 0
vckp ckpgen 0 pulse(0 {vdd} {235p+dphase} 30p 30p 470p 1n)
rckp ckpgen ckp 50
vckn ckngen 0 pulse({vdd} 0 {235p+dphase} 30p 30p 470p 1n)
rckn ckngen ckn 50

* PRBS7 data through 50 ohm
* x^7 + x^6 + 1 from the all-ones seed, 500 ps bits with 30 ps edges
vdata datagen 0 pwl(
+ 0p {vdd} 3485p {vdd} 3515p 0 6485p 0 6515p {vdd} 6985p {vdd} 7015p 0 9485p 0 9515p {vdd} 10485p
+ {vdd} 10515p 0 12485p 0 12515p {vdd} 12985p {vdd} 13015p 0 13485p 0 13515p {vdd} 13985p {vdd} 14015p
+ 0 15485p 0 15515p {vdd} 17485p {vdd} 17515p 0 18485p 0 18515p {vdd} 18985p {vdd} 19015p 0 20485p 0
+ 20515p {vdd} 20985p {vdd} 21015p 0 21485p 0 21515p {vdd} 22485p {vdd} 22515p 0 23485p 0 23515p {vdd}
+ 24985p {vdd} 25015p 0 25485p 0 25515p {vdd} 25985p {vdd} 26015p 0 26485p 0 26515p {vdd} 26985p {vdd}
+ 27015p 0 27985p 0 28015p {vdd} 30485p {vdd} 30515p 0 30985p 0 31015p {vdd} 31485p {vdd} 31515p 0
+ 33485p 0 33515p {vdd} 34985p {vdd} 35015p 0 36485p 0 36515p {vdd} 36985p {vdd} 37015p 0 37985p 0
+ 38015p {vdd} 38485p {vdd} 38515p 0 39485p 0 39515p {vdd} 40485p {vdd} 40515p 0 40985p 0 41015p {vdd}
+ 41985p {vdd} 42015p 0 42485p 0 42515p {vdd} 42985p {vdd} 43015p 0 43485p 0 43515p {vdd} 44485p {vdd}
+ 44515p 0 44985p 0 45015p {vdd} 46985p {vdd} 47015p 0 47485p 0 47515p {vdd} 48485p {vdd} 48515p 0
+ 49985p 0 50015p {vdd} 50985p {vdd} 51015p 0 51485p 0 51515p {vdd} 51985p {vdd} 52015p 0 52985p 0
+ 53015p {vdd} 53485p {vdd} 53515p 0 53985p 0 54015p {vdd} 55485p {vdd} 55515p 0 55985p 0 56015p {vdd}
+ 57485p {vdd} 57515p 0 58485p 0 58515p {vdd} 59485p {vdd} 59515p 0 60485p 0 60515p {vdd} 60985p {vdd}
+ 61015p 0 61485p 0 61515p {vdd} 61985p {vdd} 62015p 0 62485p 0 62515p {vdd} 62985p {vdd} 63015p 0
+ 63485p 0 63515p {vdd}
+ )
rdata datagen din 50

* receive back end
* divider reset, released before the first clock edge
vrst rstgen 0 pwl(0 {vdd} 10p {vdd} 20p 0)
rrst rstgen rst 1k
xrx din ckp ckn rst q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd vss rx_back

* logic load estimate, one flop input and wire per bit
cq0 q0 vss 5f
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f
cq7 q7 vss 5f
* bridge and logic clock tree estimate
cclk clk250 vss 20f

.control
set num_threads=1

* expected pattern, two periods
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
+ 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
+ 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
+ 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
+ 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0

* capture window and words to compare
let tfirst = 14n
let tlast = 59n

* clock phase sweep across the bit, nominal first
let sweep_errors = vector(5)*0
foreach step 2 0 1 3 4
  let phase = ($step - 2)*100p
  let phase_ps = ($step - 2)*100
  alterparam dphase = $&phase
  reset
  tran 20p 64n
  echo "rx_back: clock phase $&phase_ps ps simulated"

  * sample the eight outputs midway through each 4 ns word
  let rx = vector(128)*0
  let words = 0
  let tfrom = tfirst
  let tstart = 0
  while tfrom lt tlast
    let tclock = -1
    meas tran tclock when v(clk250)=0.6 rise=1 from=$&tfrom
    if tclock lt 0
      echo "rx_back: no clk250 edge after $&tfrom"
      quit 1
    end
    if words = 0
      let tstart = tclock
    end
    let tsample = tclock + 2n
    let k = 0
    while k lt 8
      let qv = -1
      meas tran qv find v(q$&k) at=$&tsample
      let rx[words*8 + k] = qv gt 0.6
      let k = k + 1
    end
    let words = words + 1
    let tfrom = tclock + 2n
  end
  let nbits = words*8

  * find the pattern offset with the fewest errors
  let received = rx[0, nbits - 1]
  let errors = nbits + 1
  let offset = -1
  let o = 0
  while o lt 127
    let expected = prbs[o, o + nbits - 1]
    let count = mean(abs(expected - received))*nbits
    if count lt errors
      let errors = count
      let offset = o
    end
    let o = o + 1
  end

  * locate the first compared bit among those sent, to check that q0 is an even bit
  let sent = offset
  while (sent + 127)*0.5n lt tstart
    let sent = sent + 127
  end
  let q0_parity = sent - 2*floor(sent/2)
  let latency = (tstart - sent*0.5n - 0.25n)*1e9

  if $step = 2
    let w = 0
    while w lt words
      set word = ""
      let k = 0
      while k lt 8
        let bit = rx[w*8 + k]
        set word = "$word$&bit"
        let k = k + 1
      end
      echo "word_$&w = $word"
      let w = w + 1
    end
    echo "words = $&words"
    echo "bits_compared = $&nbits"
    echo "errors = $&errors"
    echo "pattern_offset = $&offset"
    echo "q0_odd = $&q0_parity"
    echo "latency_ns = $&latency"

    * supply current over the compared words
    let idd = 0
    meas tran idd avg i(vsupply) from=$&tfirst to=$&tlast
    let idd_ma = -idd*1000
    echo "idd_ma = $&idd_ma"
    let supply = 0
    meas tran supply avg v(vdd) from=$&tfirst to=$&tlast
    let power_mw = idd_ma*supply
    echo "power_mw = $&power_mw"

    * setup and hold at every capture element, from mid-rail crossings at its pins
    let n = length(time)
    let t0 = time[0, n-2]
    let t1 = time[1, n-1]
    let setup_min = 1
    let hold_min = 1
    set setup_node = none
    set hold_node = none
    foreach group 1 2 3 4 5 6
      if $group = 1
        set label = retime
        set clocknode = ckn
        set edge = fall
        set nodes = ( xrx.even )
      end
      if $group = 2
        set label = shift
        set clocknode = xrx.xdes.ckpd
        set edge = rise
        set nodes = ( xrx.xdes.evenr xrx.odd xrx.xdes.e1 xrx.xdes.e2 xrx.xdes.e3 xrx.xdes.o1 xrx.xdes.o2 xrx.xdes.o3 )
      end
      if $group = 3
        set label = strobe
        set clocknode = xrx.xdes.ckpd
        set edge = rise
        set nodes = ( clk250 )
      end
      if $group = 6
        set label = strobe_latch
        set clocknode = xrx.xdes.cknd
        set edge = fall
        set nodes = ( xrx.xdes.strobe )
      end
      if $group = 4
        set label = load
        set clocknode = xrx.xdes.load
        set edge = rise
        set nodes = ( xrx.xdes.e1 xrx.xdes.e2 xrx.xdes.e3 xrx.xdes.e4 xrx.xdes.o1 xrx.xdes.o2 xrx.xdes.o3 xrx.xdes.o4 )
      end
      if $group = 5
        set label = output
        set clocknode = clk250
        set edge = rise
        set nodes = ( xrx.p0 xrx.p1 xrx.p2 xrx.p3 xrx.p4 xrx.p5 xrx.p6 xrx.p7 )
      end

      * collect the active clock edges
      let edges = vector(64)*0
      let nedges = 0
      let tfrom = tfirst
      while tfrom lt tlast
        let tedge = -1
        meas tran tedge when v($clocknode)=0.6 $edge=1 from=$&tfrom
        if tedge lt 0
          echo "rx_back: no $edge edge on $clocknode after $&tfrom"
          quit 1
        end
        let edges[nedges] = tedge
        let nedges = nedges + 1
        let tfrom = tedge + 0.3n
      end

      * nearest data crossing on each side of every edge
      let group_setup = 1
      let group_hold = 1
      foreach node $nodes
        let vn = v($node)
        let v0 = vn[0, n-2]
        let v1 = vn[1, n-1]
        let change = abs((v1 gt 0.6) - (v0 gt 0.6))
        let slope = v1 - v0 + (1 - change)
        let tcross = t0 + (0.6 - v0)*(t1 - t0)/slope
        let valid = change*(tcross gt tfirst)
        let k = 0
        while k lt nedges
          let tc = edges[k]
          let setup = tc - vecmax(valid*(tcross lt tc)*tcross)
          let hold = vecmin(tcross + (1 - valid*(tcross gt tc))) - tc
          if setup lt group_setup
            let group_setup = setup
          end
          if hold lt group_hold
            let group_hold = hold
          end
          if setup lt setup_min
            let setup_min = setup
            set setup_node = $node
          end
          if hold lt hold_min
            let hold_min = hold
            set hold_node = $node
          end
          let k = k + 1
        end
      end
      let group_setup = group_setup*1e12
      let group_hold = group_hold*1e12
      echo "setup_ps_$label = $&group_setup"
      echo "hold_ps_$label = $&group_hold"
    end
    let setup_min = setup_min*1e12
    let hold_min = hold_min*1e12
    echo "setup_margin_ps = $&setup_min"
    echo "hold_margin_ps = $&hold_min"
    echo "rx_back: least setup at $setup_node, least hold at $hold_node"
  end
  let sweep_errors[$step] = errors
  echo "rx_back: $&errors errors at $&phase_ps ps"
end

* error-free window around the nominal phase, in whole steps
let low = 2
while low gt 0
  if sweep_errors[low - 1] gt 0
    break
  end
  let low = low - 1
end
let high = 2
while high lt 4
  if sweep_errors[high + 1] gt 0
    break
  end
  let high = high + 1
end
let window_ps = (high - low)*100
let early_ps = (low - 2)*100
let late_ps = (high - 2)*100
if sweep_errors[2] gt 0
  let window_ps = 0
end
echo "phase_early_ps = $&early_ps"
echo "phase_late_ps = $&late_ps"
echo "phase_window_ps = $&window_ps"
let sweep_total = mean(sweep_errors)*5
echo "sweep_errors = $&sweep_total"
.endc
.end
