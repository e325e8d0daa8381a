# Match bench

The match bench runs one TX data lane and the forwarded clock through the package channel into the RX data path at deskew code 16 and the RX clock path, all in transistors. The data lane uses `stripline3` with quiet neighbours, and the clock pair uses the symmetric `stripline4` between two quiet lines. The impedance codes come from calibration in the same run folder.

The transient starts in the training launch, with 1010 words and the data lane's last select on the 90 degree clock. On the second `clk250` rise after reset two kit flops clear `train`, and the word sources send PRBS7 words 3 to 6 of x^7 + x^6 + 1 from the all-zero state, which is the mission launch. Each edge is then sorted by its direction and by the clock leg that samples it, because the RX data path's rise and fall delays can differ while the two clock legs each fire on a rising edge.

## Running it

```
make match CORNER=typical
```

The run folder is `build/run/match-CORNER`. The script calls `benches/zcal/calibrate` in the run folder first and stops if it fails or prints no code. You can point `ZCAL_CALIBRATE` at another calibration script with the same output.

## Timeline

The words are ideal sources that change 250 ps after a `clk250` rise, which leaves 1.7 ns to the lane's retiming edge on the falling `clk250` edge. The mode comes from two kit flops on `clk250`, so the switch, and with it every timing window, follows `clk250` at each corner as the lane logic does. The TX divider starts with `c500` and `c250` high, so `clk250` first falls at 1.6 ns and retimes the 1010 words into the lane, and the lane's retiming flops start at 1, so the TX pad idles high until the first training edge at 5.8 ns. The channel therefore carries only that idle level into the edges that are timed.

| time (typical) | event |
|---|---|
| 0.5 ns | the quadrature clocks start |
| 1.6 ns | `clk250` falls and retimes the 1010 words |
| 5.8 ns | first training edge at the TX pad, a falling edge after the idle level |
| 7.9 ns | `train` falls, 250 ps after the second `clk250` rise |
| 13.4 ns | first PRBS7 bit at the TX pad |
| 23 ns | end of the transient |

The training launch is timed from 3.5 ns to 0.1 ns before the switch, which holds 4 edges at typical (2 rising on CKP and 2 falling on CKN), 5 at slow and 6 at fast. The mission launch is timed from 1 ns after the switch to 1.5 ns before the end, which holds 17 edges, and the sampler sees 13 data edges at typical (12 at slow) from 3 ns after the switch. The log's last `match:` line gives these counts.

The forwarded clock starts from the operating point, and the channel's lowest skin-loss branch has a time constant of about 5 ns, so the RX clock legs still settle by about 2 ps over the mission window. Moving the window against the clock's start therefore moves `leg_skew_ps` by about 1 ps and the `sample_*` figures by up to 2 ps for every 3 ns.

The time step is at most 6 ps, which keeps every edge within 1.3 ps of a run with 2 ps steps. With 10 ps steps the sampler's edges fall 3.4 ps late.

## Mismatch samples

A sample's seed gives each kit transistor its deviations in netlist order, 24 draws a transistor. The word sources stand in for 418 transistors of kit flop logic (`benches/match/prbs_words.spice` and a third mode flop), so the deck takes their draws in 1 Gohm resistors, 32 transistors' worth ahead of the mode flops and 386 after the train inverter. Every design transistor then gets the deviations that the same seed gives it with that logic in place, and sample N here is sample N of the transistor word logic.

## Figures

Every figure but `bench_cpu_s` is in ps. A training edge leaves with a clock crossing at the TX pads, and a mission edge leaves 250 ps before one. The launch error is the clock crossing (`txckp` through `txckn`) minus the data crossing at VDD/2, less 0 ps in training and 250 ps in mission. It is positive when the clock leaves late.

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
| `bench_cpu_s` | CPU seconds of the whole chain, calibration and transient, user and system time |

The bench fails when the second `clk250` rise lies more than 0.5 ns from the first word change at 7.89 ns (the words would then change near the retiming edge), when a class has fewer than two edges, when an edge has no clock crossing within 125 ps of its nominal place, or when a sampling clock lies more than 125 ps from its nominal place. The RX edges are paired with their pad edges through the first run of two equal bits after the switch, which both ends see. A path mismatch large enough to pair an edge with the wrong clock edge therefore fails one of these checks.
