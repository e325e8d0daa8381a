saulane characterisation, data path delay against code
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_data.spice
.include channel/stripline.spice

* Temperature of this run
* It replaces the corner's own .temp and keeps its process.
.temp @TEMP@

* Data paths, one for each supply, written by the characterisation script
* Each path is fed through the channel, victim in the middle, from a 30 ohm bench driver with 50 ps
* edges as the lane's neighbours are. Units switch on at the start of a period, one code a period,
* after two periods at code 0 that let the floating unit plates settle.
.include char_rx_paths.spice

* Gear integration
* Gear takes about 15% fewer iterations than the trapezoidal rule here. At the default tolerances
* both leave the delays up to 7 ps above a run at reltol=1e-4, which is within 1 ps of converged.
.options method=gear

.tran 2p @STOP@ 0 20p

.control
set num_threads=1
echo "char_rx: @TEMP@ C, supplies @SUPPLIES@, codes @CODES@"
run

* Pair each pad crossing with the output crossing of the same count
* Both output edges of a code must land before the next code switches on.
compose codes values @CODES@
let count = length(codes)
let period = @PERIOD@
let warm = @WARM@
let failed = 0
foreach supply @SUPPLIES@
  let half = $supply / 200
  let index = 0
  while index < count
    let code = codes[index]
    let slot = warm + index
    let edge_rise = 2 * slot + 1
    let edge_fall = 2 * slot + 2
    let next_switch = (slot + 1) * period
    let tpad_rise = -1
    let tpad_fall = -1
    let tout_rise = -1
    let tout_fall = -1
    meas tran tpad_rise when v(pad$supply)=half cross=$&edge_rise
    meas tran tpad_fall when v(pad$supply)=half cross=$&edge_fall
    meas tran tout_rise when v(dout$supply)=half cross=$&edge_rise
    meas tran tout_fall when v(dout$supply)=half cross=$&edge_fall
    let rise = tout_rise - tpad_rise
    let fall = tout_fall - tpad_fall
    if (tpad_rise < 0) | (tpad_fall < 0) | (tout_rise < 0) | (tout_fall < 0)
      let failed = failed + 1
    else
      if (rise <= 0) | (fall <= 0) | (tout_fall > next_switch)
        let failed = failed + 1
      end
    end
    echo "delay $&code $supply $&rise $&fall"
    let index = index + 1
  end
end
if failed > 0
  echo "char_rx: $&failed codes without both edges in their period"
  quit 1
end
echo "char_rx: done"
.endc
.end
