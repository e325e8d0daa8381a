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

* Trapezoidal integration, 10 ps steps at most and trtol=2
* Gear left the delays up to 7 ps above converged at its default tolerances, and up to 2 ps off
* at reltol=1e-4. Gear at reltol=1e-4 with 5 ps steps agrees with the trapezoidal rule at the
* same settings within 0.2 ps, and these settings keep every delay within 0.8 ps of it at typical
* and slow, for about 30% more iterations than Gear at the default tolerances. Without the step
* limit the trapezoidal rule is 2.5 ps off.
.options method=trap trtol=2

.tran 2p @STOP@ 0 10p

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
