saulane characterisation, driver edges and crosstalk at the RX pad
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/tx_driver.spice
.include channel/stripline.spice

* Impedance codes
.param pucode=@PU@ pdcode=@PD@

* Supplies, the bench buffers have their own
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* Codes through 1 kohm, LSB first
vpu0 pu0s 0 {vdd*(pucode-2*floor(pucode/2))}
vpu1 pu1s 0 {vdd*(floor(pucode/2)-2*floor(pucode/4))}
vpu2 pu2s 0 {vdd*(floor(pucode/4)-2*floor(pucode/8))}
vpu3 pu3s 0 {vdd*(floor(pucode/8)-2*floor(pucode/16))}
vpu4 pu4s 0 {vdd*floor(pucode/16)}
vpd0 pd0s 0 {vdd*(pdcode-2*floor(pdcode/2))}
vpd1 pd1s 0 {vdd*(floor(pdcode/2)-2*floor(pdcode/4))}
vpd2 pd2s 0 {vdd*(floor(pdcode/4)-2*floor(pdcode/8))}
vpd3 pd3s 0 {vdd*(floor(pdcode/8)-2*floor(pdcode/16))}
vpd4 pd4s 0 {vdd*floor(pdcode/16)}
rpu0 pu0s pu0 1k
rpu1 pu1s pu1 1k
rpu2 pu2s pu2 1k
rpu3 pu3s pu3 1k
rpu4 pu4s pu4 1k
rpd0 pd0s pd0 1k
rpd1 pd1s pd1 1k
rpd2 pd2s pd2 1k
rpd3 pd3s pd3 1k
rpd4 pd4s pd4 1k

* RX enable
von on 0 {vdd}

* Driver inputs
* A kit buffer stands in for the last serialiser mux, fed by a 50 ps bench edge through 50 ohm.
vdrise drise_src 0 pwl(0 0 200p 0 250p {vdd})
vdfall dfall_src 0 pwl(0 {vdd} 200p {vdd} 250p 0)
vdquiet dquiet_src 0 0
rdrise drise_src drise_b 50
rdfall dfall_src dfall_b 50
rdquiet dquiet_src dquiet_b 50
xbrise inrise drise_b vddb 0 sg13g2_buf_2
xbfall infall dfall_b vddb 0 sg13g2_buf_2
xbquiet1 inquiet1 dquiet_b vddb 0 sg13g2_buf_2
xbquiet2 inquiet2 dquiet_b vddb 0 sg13g2_buf_2
cwrise inrise 0 {wire_scale*4f}
cwfall infall 0 {wire_scale*4f}
cwquiet1 inquiet1 0 {wire_scale*4f}
cwquiet2 inquiet2 0 {wire_scale*4f}

* Neighbour sources, 30 ohm and 50 ps edges as in the lane
* Their edges come 250 ps after the victim's bench edge so that the TX pads cross at similar times.
vnlow nlow_src 0 0
vnrise nrise_src 0 pwl(0 0 450p 0 500p {vdd})
vnfall nfall_src 0 pwl(0 {vdd} 450p {vdd} 500p 0)

* Victim rising, neighbours quiet
* The RX pad carries its pad cell, termination and front end, which is all that the pad sees.
* 8 fF on the front end's output: the first deskew stage's input and its wire.
xdra inrise pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txa vdd 0 tx_driver
xpta txa vdd 0 pad
rna1 nlow_src na1 30
rna3 nlow_src na3 30
xpna1 na1 vdd 0 pad
xpna3 na3 vdd 0 pad
xcha na1 txa na3 fa1 rxa fa3 0 stripline3
xpra rxa vdd 0 pad
xtra rxa on vdd 0 rx_termination
xfra rxa on fronta vdd 0 rx_frontend
cfra fronta 0 8f
xpfa1 fa1 vdd 0 pad
xpfa3 fa3 vdd 0 pad
rtua1 vdd fa1 100
rtda1 fa1 0 100
rtua3 vdd fa3 100
rtda3 fa3 0 100

* Victim falling, neighbours quiet
xdrb infall pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txb vdd 0 tx_driver
xptb txb vdd 0 pad
rnb1 nlow_src nb1 30
rnb3 nlow_src nb3 30
xpnb1 nb1 vdd 0 pad
xpnb3 nb3 vdd 0 pad
xchb nb1 txb nb3 fb1 rxb fb3 0 stripline3
xprb rxb vdd 0 pad
xtrb rxb on vdd 0 rx_termination
xfrb rxb on frontb vdd 0 rx_frontend
cfrb frontb 0 8f
xpfb1 fb1 vdd 0 pad
xpfb3 fb3 vdd 0 pad
rtub1 vdd fb1 100
rtdb1 fb1 0 100
rtub3 vdd fb3 100
rtdb3 fb3 0 100

* Victim low, one neighbour rising
xdrc inquiet1 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txc vdd 0 tx_driver
xptc txc vdd 0 pad
rnc1 nrise_src nc1 30
rnc3 nlow_src nc3 30
xpnc1 nc1 vdd 0 pad
xpnc3 nc3 vdd 0 pad
xchc nc1 txc nc3 fc1 rxc fc3 0 stripline3
xprc rxc vdd 0 pad
xtrc rxc on vdd 0 rx_termination
xfrc rxc on frontc vdd 0 rx_frontend
cfrc frontc 0 8f
xpfc1 fc1 vdd 0 pad
xpfc3 fc3 vdd 0 pad
rtuc1 vdd fc1 100
rtdc1 fc1 0 100
rtuc3 vdd fc3 100
rtdc3 fc3 0 100

* Victim low, one neighbour falling
xdrd inquiet2 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd 0 tx_driver
xptd txd vdd 0 pad
rnd1 nfall_src nd1 30
rnd3 nlow_src nd3 30
xpnd1 nd1 vdd 0 pad
xpnd3 nd3 vdd 0 pad
xchd nd1 txd nd3 fd1 rxd fd3 0 stripline3
xprd rxd vdd 0 pad
xtrd rxd on vdd 0 rx_termination
xfrd rxd on frontd vdd 0 rx_frontend
cfrd frontd 0 8f
xpfd1 fd1 vdd 0 pad
xpfd3 fd3 vdd 0 pad
rtud1 vdd fd1 100
rtdd1 fd1 0 100
rtud3 vdd fd3 100
rtdd3 fd3 0 100

* KLU for the operating point, reached by source stepping
* Under Sparse the operating point left the crosstalk case's victim line about 3 mV off its DC
* solution at fast, with millivolts across its series inductors, and the line then relaxed for
* nanoseconds. Dynamic gmin stepping took about 1,700 iterations to the same operating point,
* a third of the deck's CPU, and source stepping takes about 270.
.options klu gminsteps=0

.tran 1p 4.5n 0 5p

.control
set num_threads=1
save v(vdd) v(inrise) v(infall) v(txa) v(txb) v(nc1) v(nd1) v(rxa) v(rxb) v(rxc) v(rxd)
echo "char_edges: transient"
run

* Reference level
let vsupply = -1
meas tran vsupply avg v(vdd) from=0 to=100p
let half = vsupply / 2

* Driver input and TX pad crossings
let t_in_rise = -1
let t_in_fall = -1
let t_tx_rise = -1
let t_tx_fall = -1
let t_nb_rise = -1
let t_nb_fall = -1
meas tran t_in_rise when v(inrise)=half rise=1
meas tran t_in_fall when v(infall)=half fall=1
meas tran t_tx_rise when v(txa)=half rise=1
meas tran t_tx_fall when v(txb)=half fall=1
meas tran t_nb_rise when v(nc1)=half rise=1
meas tran t_nb_fall when v(nd1)=half fall=1

* RX pad levels before the edges
let v_low = -1
let v_high = -1
meas tran v_low avg v(rxa) from=0 to=100p
meas tran v_high avg v(rxb) from=0 to=100p

* Drift of every RX pad before any edge reaches it
* A transient that starts off its DC solution settles for nanoseconds and would enter the tables
* as a step, so each pad must hold its operating point until 400 ps.
let quiet_drift = -1
let drift_case = 0
foreach node rxa rxb rxc rxd
  let v_start = -1
  let v_later = -1
  meas tran v_start find v($node) at=0
  meas tran v_later avg v($node) from=300p to=400p
  let drift_case = abs(v_later - v_start)
  if (v_start < 0) | (v_later < 0)
    let drift_case = 1
  end
  if drift_case > quiet_drift
    let quiet_drift = drift_case
  end
end

* Slope at the TX pad crossings
let slope_rise = -1
let slope_fall = 1
let dtxa = deriv(v(txa))
let dtxb = deriv(v(txb))
meas tran slope_rise find dtxa at=t_tx_rise
meas tran slope_fall find dtxb at=t_tx_fall

* Check every measure
let failed = 0
if (t_in_rise <= 0) | (t_in_fall <= 0) | (t_tx_rise <= 0) | (t_tx_fall <= 0)
  let failed = 1
end
if (t_nb_rise <= 0) | (t_nb_fall <= 0) | (v_low < 0) | (v_high < 0)
  let failed = 1
end
if (slope_rise <= 0) | (slope_fall >= 0)
  let failed = 1
end
if failed > 0
  echo "char_edges: a measure did not fire"
  quit 1
end
echo "quiet_drift_v = $&quiet_drift"
if quiet_drift > 50e-6
  echo "char_edges: an RX pad drifts by more than 50 uV before the edges, the operating point is not settled"
  quit 1
end
echo "supply_v = $&vsupply"
echo "t_in_rise_s = $&t_in_rise"
echo "t_in_fall_s = $&t_in_fall"
echo "t_tx_rise_s = $&t_tx_rise"
echo "t_tx_fall_s = $&t_tx_fall"
echo "t_nb_rise_s = $&t_nb_rise"
echo "t_nb_fall_s = $&t_nb_fall"
echo "rx_low_v = $&v_low"
echo "rx_high_v = $&v_high"
echo "tx_slope_rise_v_per_s = $&slope_rise"
echo "tx_slope_fall_v_per_s = $&slope_fall"

* Write the waveforms for the tables
set wr_singlescale
set wr_vecnames
wrdata char_edges_raw.txt v(rxa) v(rxb) v(rxc) v(rxd)
echo "char_edges: done"
.endc
.end
