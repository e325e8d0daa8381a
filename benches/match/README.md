# Match bench

The match bench runs one TX data lane and the forwarded clock through the package channel into the RX data path at deskew code 16 and the RX clock path, all in transistors. The data lane uses `stripline3` with quiet neighbours, and the clock pair uses the symmetric `stripline4` between two quiet lines. The impedance codes come from calibration in the same run folder.

The transient starts in the training launch, with 1010 words and the data lane's last select on the 90 degree clock. From the first `clk250` rise on, the word sources send PRBS7 words 44 to 60 of x^7 + x^6 + 1 from the all-zero state, and on the second `clk250` rise two kit flops clear `train`, which is the mission launch. Because the lane holds a word for about 5.5 ns before its first bit leaves, every bit at the TX pad up to the switch is still a training bit, and the first PRBS7 bit leaves about 1.25 ns after it. Each edge is then sorted by its direction and by the clock leg that samples the bit it starts, because the RX data path's rise and fall delays can differ while the two clock legs each fire on a rising edge.

## Running it

```
make match CORNER=typical
```

The run folder is `build/run/match-CORNER`. The script calls `benches/zcal/calibrate` in the run folder first and stops if it fails or prints no code. You can point `ZCAL_CALIBRATE` at another calibration script with the same output. `MATCH_WINDOW_BITS=127` times a whole PRBS7 period in place of the 27 bits that the sign-off runs (see Window).

`benches/match/test_figures` runs the deck's measures on ideal waveforms with known delays, and the figure script on edge lists, including lists that must be refused.

## Timeline

The words are ideal sources that change 250 ps after a `clk250` rise, which leaves 1.7 ns to the lane's retiming edge on the falling `clk250` edge. The mode comes from two kit flops on `clk250`, so the switch, and with it every timing window, follows `clk250` at each corner as the lane logic does. The TX divider starts with `c500` and `c250` high, so `clk250` first falls at 1.6 ns and retimes the first 1010 word into the lane, and the lane's retiming flops start at 1, so the TX pad idles high until the first training edge at 5.8 ns. The channel therefore carries only that idle level into the edges that are timed.

| time (typical) | event |
|---|---|
| 0.5 ns | the quadrature clocks start |
| 1.6 ns | `clk250` falls and retimes the last 1010 word |
| 3.9 ns | the words turn to PRBS7, 250 ps after the first `clk250` rise |
| 5.8 ns | first training edge at the TX pad, a falling edge after the idle level |
| 7.9 ns | `train` falls, 250 ps after the second `clk250` rise |
| 9.1 ns | first PRBS7 bit at the TX pad, the first of word 44's three ones |
| 22.6 ns | the window's last edge at the TX pad (27 bits) |
| 26 ns | end of the transient, 12.5 ns plus 500 ps a window bit (76 ns for 127 bits) |

The training launch is timed from 3.5 ns to 0.1 ns before the switch, which holds 4 edges at typical (2 rising on CKP and 2 falling on CKN) and 5 at slow. The first PRBS7 bit is found at the TX pad, the RX pad and the sampler input as the edge before the first gap of more than 900 ps after the switch: the training's last zero, then word 44's three ones. Every bit of the window is then read at its centre at all three nodes and compared with the sequence, so a window that slipped by a bit fails.

The forwarded clock starts from the operating point, and the channel's lowest skin-loss branch has a time constant of about 5 ns, so the RX clock legs are still settling at the start of the window. Each leg's delay moves by about 2.5 ps over the 27 bits, and the CKP-to-CKN spacing at the samplers moves from -13.4 ps at the window's first CKP rise to -6.9 ps at its last at typical, then holds between -6.9 and -5.9 ps over the rest of the whole period (`build/run/matchref-new127-typical`). Over the 27-bit window `ck_spacing_error_ps` therefore reads about 3 ps more negative than the settled spacing, and moving the window against the clock's start moves it and the `sample_*` figures.

The time step is at most 6 ps, which keeps every edge within 1.3 ps of a run with 2 ps steps. With 10 ps steps the sampler's edges fall 3.4 ps late.

## Reference levels

Every node is timed at the level that the circuit behind it switches at.

| node | level |
|---|---|
| TX pads `txd`, `txckp`, `txckn` | VDD/2, and for the `launch_*` figures the pair's own crossing |
| RX pads `rxd`, `rxckp`, `rxckn` | the undriven data pad's mid-rail, each pad on its own crossing |
| sampler input `sdata` and sampler clocks `sckp`, `sckn` | VDD/2 |

The RX level is measured in the deck. An operating point is run first with `rlift`, a 1 mohm resistor between the TX data pad and the channel, raised to 1 Tohm, so the RX data pad sits at the mid-rail that its termination and front end set; the deck prints it as `pad_level_mv`. Each front end trips near that level. Each clock leg is timed from its own pad's rise through the level, not from the pair's crossing, so the TX's intra-pair skew no longer enters the RX path figures and is counted in the `launch_leg_*` figures instead.

## Window

The window is the 27 bits after the first PRBS7 bit (the boundaries into bits 1 to 27 from word 44 on). It holds 16 edges, 4 in each class of rising or falling data sampled by CKP or CKN, and the pad is high for 13 of its 27 bits. A whole PRBS7 period (`MATCH_WINDOW_BITS=127`) holds 64 edges: 17 rising and 11 falling on CKP, 15 rising and 21 falling on CKN.

The sign-off runs the 27-bit window because the bench is held to 4,000 CPU s over its 13 runs. At typical, on a machine that other simulations kept at a load of 7 to 10 on 8 cores, the 27-bit deck took 507.8 CPU s (26 ns of transient) and the whole period 1,155.2 CPU s (76 ns), against 443.6 CPU s for the earlier 23 ns deck at a load of 5 to 8 (`build/run/matchref-new27-typical`, `matchref-new127-typical` and `matchref-base-typical`). Scaled from the earlier deck's 3,347 CPU s in CI, that is about 3,800 CPU s for the 27-bit window and about 8,700 for the whole period. Over the whole period `skew_ps` reads 15.5 ps against 17.3 ps on the 27-bit window at typical without mismatch, and `ck_spacing_error_ps` reads -7.0 ps against -9.5 ps.

## Mismatch samples

A sample's seed gives each kit transistor its deviations in netlist order, 24 draws a transistor. The word sources stand in for 418 transistors of kit flop logic (`benches/match/prbs_words.spice` and a third mode flop), so the deck takes their draws in 1 Gohm resistors, 32 transistors' worth ahead of the mode flops and 386 after the train inverter. Every design transistor then gets the deviations that the same seed gives it with that logic in place, and sample N here is sample N of the transistor word logic. The operating point for the RX level runs on the same sample as the transient.

## Figures

Every figure but `bench_cpu_s` and `pad_level_mv` is in ps. A training edge leaves with a clock crossing at the TX pads, and a mission edge leaves 250 ps before one. The launch error is the clock's TX crossing less the data's crossing of VDD/2, less 0 ps in training and 250 ps in mission. It is positive when the clock leaves late. Each class mean is printed with the spread of its edges, as `NAME_spread_ps` (largest less smallest) and `NAME_rms_ps` (rms about the mean).

| figure | meaning |
|---|---|
| `launch_train_ps`, `launch_mission_ps` | mean launch error of every edge in the training launch and in the window, on the pair's crossing |
| `launch_MODE_EDGE_LEG_ps` | mean launch error on the pair's crossing of the rising or falling data edges that a CKP or a CKN crossing follows; training has only rising edges on CKP and falling edges on CKN |
| `launch_leg_MODE_EDGE_LEG_ps`, `launch_leg_MODE_LEG_ps` | the same on the rise of the sampling leg's own pad through VDD/2, by class and by leg |
| `launch_error_ps` | largest magnitude of the launch error on the pair's crossing over every edge of both launches (row launch_offset) |
| `launch_leg_error_ps` | the same on each leg's own rise |
| `data_EDGE_ps`, `data_EDGE_LEG_ps` | RX data path delay from the RX pad's crossing of the level to `sdata` crossing VDD/2, by edge and by class |
| `ckp_delay_ps`, `ckn_delay_ps` | RX clock path delay from the leg's own pad rise through the level to the rise of `sckp` (or `sckn`) through VDD/2, over every rise in the window |
| `path_EDGE_LEG_ps` | for each edge of the class, the delay of the clock edge that samples its bit less the edge's own data delay |
| `skew_ps` | largest magnitude of the four `path_EDGE_LEG_ps` (row path_match) |
| `leg_skew_ps`, `leg_skew_abs_ps` | CKP delay less CKN delay, and its magnitude |
| `sample_EDGE_LEG_ps` | at the samplers, the sampling clock rise less the data edge, less 250 ps |
| `ck_spacing_error_ps` | at the samplers, each CKP rise to the next CKN rise, less 500 ps, mean over the window; positive when CKN is late (row ck_spacing) |
| `pad_level_mv` | the RX level, the undriven data pad's mid-rail |
| `bench_cpu_s` | CPU seconds of the whole chain, calibration, operating point and transient, user and system time |

The bench fails when a `clk250` rise lies more than 0.5 ns from its word change at 3.89 or 7.89 ns, when the RX level is outside 30% to 70% of the supply, when a bit of the window differs from the sequence at a pad or the sampler input, when an edge has no clock crossing or leg rise within 125 ps of its nominal place, when a sampling clock lies more than 125 ps from its nominal place, when a bit is sampled by the other leg than its neighbours' parity gives, or when a class has fewer than two edges. A path mismatch large enough to pair an edge with the wrong clock edge therefore fails one of these checks.
