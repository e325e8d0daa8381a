saulane characterisation, clock path delay
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_clock.spice
.include channel/stripline.spice

* Temperature of this run
* It replaces the corner's own .temp and keeps its process.
.temp @TEMP@

* Clock paths, one for each supply, written by the characterisation script
* Each pair is fed through the clock-pair channel from 30 ohm bench drivers with 50 ps edges,
* and the pair's two outer lines are quiet and terminated like the lane's.
* The simulated lane's clock pins at the spine's far end are a load cell, as are the other 17 lanes'.
.include char_clock_paths.spice

.tran 2p @STOP@ 0 20p

.control
set num_threads=1
save v(padp114) v(padn114) v(ckp114) v(ckn114) v(padp120) v(padn120) v(ckp120) v(ckn120)
+ v(padp126) v(padn126) v(ckp126) v(ckn126)
echo "char_clock: @TEMP@ C, supplies @SUPPLIES@"
run

* Pair each pad crossing with the leg edge nearest the data path's delay at the mid code after it
* The path is longer than a clock period, and the legs start from mid-rail in an unknown state, so
* neither the next edge nor the edge of the same count is certain to be the crossing's own.
compose estimates values @ESTIMATES@
let period = @PERIOD@
let first = @FIRST@
let last = @LAST@
let failed = 0
let index = 0
foreach supply @SUPPLIES@
  let half = $supply / 200
  let diff = v(padp$supply) - v(padn$supply)
  let estimate = estimates[index]
  let ckp_sum = 0
  let ckn_sum = 0
  let ckp_min = 1
  let ckp_max = -1
  let ckn_min = 1
  let ckn_max = -1
  let edge = first
  while edge <= last
    let tpad_p = -1
    let tpad_n = -1
    let tleg_p = -1
    let tleg_n = -1
    let from_p = edge * period
    let from_n = from_p + period / 2
    meas tran tpad_p when diff=0 rise=1 td=$&from_p
    meas tran tpad_n when diff=0 fall=1 td=$&from_n
    let look_p = tpad_p + estimate - period / 2
    let look_n = tpad_n + estimate - period / 2
    meas tran tleg_p when v(ckp$supply)=half rise=1 td=$&look_p
    meas tran tleg_n when v(ckn$supply)=half rise=1 td=$&look_n
    if (tpad_p < 0) | (tpad_n < 0) | (tleg_p < 0) | (tleg_n < 0)
      let failed = failed + 1
    end
    let ckp = tleg_p - tpad_p
    let ckn = tleg_n - tpad_n
    let ckp_sum = ckp_sum + ckp
    let ckn_sum = ckn_sum + ckn
    if ckp < ckp_min
      let ckp_min = ckp
    end
    if ckp > ckp_max
      let ckp_max = ckp
    end
    if ckn < ckn_min
      let ckn_min = ckn
    end
    if ckn > ckn_max
      let ckn_max = ckn
    end
    let edge = edge + 1
  end
  let edges = last - first + 1
  let ckp_mean = ckp_sum / edges
  let ckn_mean = ckn_sum / edges
  let spread = ckp_max - ckp_min
  if ckn_max - ckn_min > spread
    let spread = ckn_max - ckn_min
  end
  if (ckp_min <= 0) | (ckn_min <= 0) | (spread > 5e-12)
    let failed = failed + 1
  end
  echo "clock $supply $&ckp_mean $&ckn_mean $&spread"
  let index = index + 1
end
if failed > 0
  echo "char_clock: $&failed supplies without steady clock edges"
  quit 1
end
echo "char_clock: done"
.endc
.end
