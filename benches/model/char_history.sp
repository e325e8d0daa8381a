saulane characterisation, data path delay under 1010 against the delay table's pulse
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_data.spice
.include channel/stripline.spice

* Two data paths at code 16, at the corner's own supply and temperature
* Each is fed through the channel, victim in the middle, from a 30 ohm bench driver with 50 ps edges
* and quiet neighbours, as char_rx feeds its paths. Path a carries 1010 at 2 Gb/s and path b the
* pulse of char_rx, 1.05 ns high in every 3.8 ns.
vsupply vdd 0 {vdd}
vsrca srca 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
vsrcb srcb 0 pulse(0 {vdd} 0.3n 50p 50p 1.05n 3.8n)
rsrca srca txa 30
rsrcb srcb txb 30

* pads, quiet neighbours and far-end terminations
xptxa txa vdd 0 pad
xptxb txb vdd 0 pad
rnba1 0 nba1 30
rnba3 0 nba3 30
rnbb1 0 nbb1 30
rnbb3 0 nbb3 30
xpnba1 nba1 vdd 0 pad
xpnba3 nba3 vdd 0 pad
xpnbb1 nbb1 vdd 0 pad
xpnbb3 nbb3 vdd 0 pad
xpfara1 fara1 vdd 0 pad
xpfara3 fara3 vdd 0 pad
xpfarb1 farb1 vdd 0 pad
xpfarb3 farb3 vdd 0 pad
rtua1 vdd fara1 100
rtda1 fara1 0 100
rtua3 vdd fara3 100
rtda3 fara3 0 100
rtub1 vdd farb1 100
rtdb1 farb1 0 100
rtub3 vdd farb3 100
rtdb3 farb3 0 100

* channels
xcha nba1 txa nba3 fara1 pada fara3 0 stripline3
xchb nbb1 txb nbb3 farb1 padb farb3 0 stripline3

* data paths at code 16
xrxa pada vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 douta vdd 0 rx_data
xrxb padb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 doutb vdd 0 rx_data
cla douta 0 30f
clb doutb 0 30f

.options method=gear
.tran 2p 15n 0 10p

.control
set num_threads=1
echo "char_history: transient"
run

* Pair each pad crossing with the output crossing of the same count
* Path a crosses every 500 ps and path b twice in 3.8 ns, both rising first. Edges from 4 ns on are
* kept. The pad level half a bit before each crossing is printed with it, as the model reads its own
* pad there.
let half = v(vdd)[0] / 2
let failed = 0
compose firsts values 5 2
compose lasts values 13 4
let pathindex = 0
foreach path a b
  let first = firsts[pathindex]
  let last = lasts[pathindex]
  let pathindex = pathindex + 1
  let falling = 0
  foreach sense rise fall
    let count = 0
    let delay_sum = 0
    let level_sum = 0
    let j = first
    while j <= last
      let n = 2 * j - 1 + falling
      let tpad = -1
      let tout = -1
      let vbefore = -1
      meas tran tpad when v(pad$path)=$&half cross=$&n
      meas tran tout when v(dout$path)=$&half cross=$&n
      let before = tpad - 250p
      meas tran vbefore find v(pad$path) at=$&before
      let delay = tout - tpad
      if (tpad < 0) | (tout < 0) | (vbefore < 0) | (delay <= 0) | (delay > 2n)
        let failed = failed + 1
      else
        let count = count + 1
        let delay_sum = delay_sum + delay
        let level_sum = level_sum + vbefore
      end
      let j = j + 1
    end
    if count < 3
      echo "char_history: path $path keeps $&count $sense edges"
      let failed = failed + 1
    else
      let delay_mean = delay_sum / count
      let level_mean = level_sum / count
      echo "history $path $sense $&count $&delay_mean $&level_mean"
    end
    let falling = 1
  end
end
if failed > 0
  echo "char_history: $&failed edges without a pad or output crossing"
  quit 1
end
echo "char_history: done"
.endc
.end
