# Match bench

The match bench runs one TX data lane and the forwarded clock through the package channel into the RX data path at deskew code 16 and the RX clock path, all in transistors. The data lane uses `stripline3` with quiet neighbours, and the clock pair uses the symmetric `stripline4` between two quiet lines. The impedance codes come from calibration in the same run folder, and the bench logic (kit flops on `clk250`) supplies the words, so no setting depends on the corner.

The transient starts in the training launch, with 1010 words and the data lane's last select on the 90 degree clock. On the third `clk250` rise after reset the bench logic clears `train` and sends PRBS7 words, which is the mission launch. Each edge is then sorted by its direction and by the clock leg that samples it, because the RX data path's rise and fall delays can differ while the two clock legs each fire on a rising edge.

## Running it

```
make match CORNER=typical
```

The run folder is `build/run/match-CORNER`. The script calls `benches/zcal/calibrate` in the run folder first and stops if it fails or prints no code. You can point `ZCAL_CALIBRATE` at another calibration script with the same output.

## Figures

Every figure is in ps. A training edge leaves with a clock crossing at the TX pads, and a mission edge leaves 250 ps before one. The launch error is the clock crossing (`txckp` through `txckn`) minus the data crossing at VDD/2, less 0 ps in training and 250 ps in mission. It is positive when the clock leaves late.

| figure | meaning |
|---|---|
| `launch_train_ps`, `launch_mission_ps` | mean launch error of every edge in the training and in the mission launch |
| `launch_MODE_EDGE_LEG_ps` | mean launch error of the rising or falling data edges that a CKP or a CKN crossing follows; training has only rising edges on CKP and falling edges on CKN |
| `launch_error_ps` | largest magnitude of the launch error over every edge of both launches (row launch_offset) |
| `data_rise_ps`, `data_fall_ps` | RX data path delay from the RX pad crossing VDD/2 to `sdata` crossing VDD/2 |
| `ckp_delay_ps`, `ckn_delay_ps` | RX clock path delay from the pad pair's crossing to the rise of `sckp` (or `sckn`) through VDD/2 |
| `path_EDGE_LEG_ps` | clock leg delay less the data delay of that edge direction |
| `skew_ps` | largest magnitude of the four `path_EDGE_LEG_ps` (row path_match) |
| `leg_skew_ps`, `leg_skew_abs_ps` | CKP delay less CKN delay, and its magnitude |
| `sample_EDGE_LEG_ps` | at the samplers, the sampling clock rise less the data edge, less 250 ps, for each class in the mission launch |

The bench fails when a class has fewer than two edges, when an edge has no clock crossing within 125 ps of its nominal place, or when a sampling clock lies more than 125 ps from its nominal place. The RX edges are paired with their pad edges through the first run of two equal bits after the switch, which both ends see. A path mismatch large enough to pair an edge with the wrong clock edge therefore fails one of these checks.
