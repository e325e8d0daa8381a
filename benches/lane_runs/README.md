# Lane runs outside CI

Three transistor runs are built on the lane bench (`benches/lane/lane.sp`): the deskew step, the Track lane and the wake. Each script trains the slice on the model as `benches/lane/run_lane --deck` does (driver calibration on the replica, block characterisation, the logic's training) and then writes its own deck from the lane deck, so the circuit, the channel, the neighbours and the solver settings are the lane bench's. None of them is part of CI.

## Deskew step under data

`run_step` steps the data lane's deskew code up by one and back down under PRBS7, and counts the errors with the lane's own compare. The code comes from the logic's training at the run's corner. The five code inputs of the co-simulated logic are driven by PWL sources that change between RX word clock rises, and the logic wrapper `lane_logic_step.sv` takes the new code on the next rise of the RX word clock, so the deskew units switch where the training logic would switch them. The wrapper passes the code straight through while reset is asserted.

```
make lane-step              # slow
make lane-step CORNER=typical
```

The run folder is `build/run/lanevar-step-CORNER`. `run_step --codes FILE` takes the codes from a codes file that an earlier lane run left, instead of training again.

| setting | default | meaning |
|---|---|---|
| `STEP_UP_NS`, `STEP_DOWN_NS` | 62, 94 | times at which the code sources change; the code moves at the next RX word clock rise (68.2 and 100.2 ns at slow) |
| `STEP_STOP_NS` | 142 | end of the transient |
| `LANE_SETTLE_NS` | 30 | start of the compared words, as in the lane bench |

The step instants are taken from the switched unit enable (`unit` code + 1) crossing VDD/2. Each compared bit is given the time of its sampling instant, found by aligning the decisions of `sdata` at the CKP and CKN rises with the sent bits. A bit sampled within 4 ns of a step counts as during that step. The run fails when a code keeps fewer than 32 compared bits, when the classes do not add up to the compare, or on any error.

| figure | meaning |
|---|---|
| `deskew_code`, `step_code` | trained code and the code above it |
| `step_up_ns`, `step_down_ns` | step instants at the deskew line |
| `segment_N_bits`, `segment_N_errors` | bits and errors sampled at one code, away from the steps (segments 1 and 3 at the trained code, 2 at the code above) |
| `step_N_bits`, `step_N_errors` | bits and errors sampled within 4 ns of step N |
| `segment_N_ckp_setup_ps`, `segment_N_ckp_hold_ps` (and `ckn`) | least time from a data edge at the sampler input to the next CKP (or CKN) rise, and from the rise to the next data edge, over the segment less 1 ns at each step |
| `segment_N_edge_before_clock_mean_ps`, `segment_N_edge_after_clock_mean_ps` | mean time from each data edge to the next sampling-clock rise and from the previous one |
| `segment_N_edge_min_ps`, `segment_N_edge_max_ps` | least and largest distance from a data edge to its nearest sampling-clock rise |

The `offset` lines of `edges distance` also appear for each segment. With PRBS7 the nearest rise of a mid-eye edge falls on either side, so their signed means say little there, and the before and after means should be read instead.

## Track lane

`run_track` runs the lane as the Track lane: the TX lane's `train` pin selects the 90 degree launch, its word inputs hold 1010 on rails (d0 high, as the match bench sends in training), and the RX data path runs at `track_lock_code` from the model's training. With the training launch every data edge leaves with a clock crossing. The Track loop votes with the lane's own samplers and counts only the CKP sampler's decisions (the even word bits), so at the Track code the edges that meet CKP should reach the sampler input at the sampler's decision point. That point is the sampling-clock rise plus the sampler's flip delay, which `benches/model/characterise` writes to `tables/sampler.txt` as `flip_rise_s` and `flip_fall_s` for rising and falling data. The run holds each data sense against its own flip delay, and `track_edge_offset_rise_col2_edges` shows which sense meets CKP.

```
make lane-track CORNER=typical
```

The run folder is `build/run/lanevar-track-CORNER`. `run_track --trained` takes `model.txt`, `codes.txt` and the tables that `run_lane --deck` left in it, and `run_track --measure` measures the finished run in it again. The transient runs to 40 ns and the edges are measured from 20 to 39 ns. The run fails when fewer than 32 edges or 32 RX bits are found, when either data sense is missing from the window, or when the corner's tables give no flip delay or no RX delay at the Track code. The RX bits are not compared, because at the Track code the samplers sit on the edges and their decisions are the Track loop's early and late votes.

| figure | meaning |
|---|---|
| `track_code` | the Track code from the model's training |
| `rx_bits`, `rx_repeated_bits` | RX bits from 20 ns, and those equal to the bit before, which break 1010 |
| `track_votes_late`, `track_votes_early`, `track_votes_net` | the CKP sampler's decisions (even word bits), which the Track loop counts as late for a 1 and early for a 0, and late less early |
| `track_odd_ones`, `track_odd_zeros` | the CKN sampler's decisions (odd word bits), which the loop does not count |
| `track_edge_mean_ps`, `track_edge_min_ps`, `track_edge_max_ps` | distance from each data edge at `sdata` to the nearest CKP or CKN rise |
| `track_edge_offset_col2_mean_ps`, `track_edge_offset_col3_mean_ps` | data edge less its nearest CKP (column 2) or CKN (column 3) rise, mean |
| `track_edge_offset_rise_mean_ps`, `_min_ps`, `_max_ps` (and `fall`) | rising (or falling) data edge less its nearest CKP or CKN rise |
| `track_edge_offset_rise_colN_edges` (and `fall`) | rising (or falling) edges whose nearest rise is in column N (2 for CKP, 3 for CKN) |
| `track_edge_rise_after_decision_mean_ps`, `_min_ps`, `_max_ps` (and `fall`) | the same offsets less the flip delay of that sense, positive when the edge comes after the decision point |
| `sampler_aperture_ps`, `sampler_flip_rise_ps`, `sampler_flip_fall_ps` | the sampler's aperture and the delay from the clock crossing to its decision flip, from the corner's `tables/sampler.txt` |
| `deskew_step_rise_ps`, `deskew_step_fall_ps` | RX delay at the Track code plus one less that at the Track code (31 less 30 at code 31), from the corner's row of `tables/rx_delay.txt` |

### Track results

These are hand runs of `make lane-track` on this release's cells, from the schematic, outside CI. An offset is the data edge at the sampler input less its decision point (mean, then least and largest), so a negative figure is an edge ahead of the decision. The rising edges are the ones that meet CKP at every corner. CPU is `cpu_seconds` (calibration, characterisation, training and the Track deck), with ngspice's own time for the Track deck in parentheses. The load is the machine's one-minute load average during the run, on 8 cores, and the slow and fast runs ran side by side.

| corner | Track code | rising edge offset | falling edge offset | deskew step, rise and fall | CKP votes, late and early | CPU | load | run folder |
|---|---|---|---|---|---|---|---|---|
| typical | 21 | -8.0 ps (-10.8 to -5.8) | -9.8 ps (-12.9 to -5.9) | 10.0 and 9.5 ps | 16 and 0 | 1,305 s (649 s) | 2.0 to 3.0 | `build/run/lanevar-track-typical` |
| slow | 20 | -19.1 ps (-24.5 to -13.4) | -20.2 ps (-23.0 to -16.6) | 12.0 and 12.7 ps | 24 and 0 | 1,132 s (615 s) | 3.0 to 4.9 | `build/run/lanevar-track-slow` |
| fast | 21 | -10.6 ps (-15.6 to -6.4) | -22.6 ps (-26.9 to -18.0) | 7.7 and 6.9 ps | 16 and 0 | 1,191 s (666 s) | 3.0 to 4.9 | `build/run/lanevar-track-fast` |

The edges are not within one deskew step of the decision points at every corner. Only the typical run's mean rising edge is inside one step, and at slow and fast the rising edges sit 1.6 and 1.4 steps ahead. Every CKP vote is late at every corner, so on transistors the Track loop would move the code up from where the model locked it. The cause is not established. The data path's own delay under 1010 accounts for about 5 ps of it at slow, 3 ps at typical and 1 ps at fast (see the next section). The rest lies between the model and the transistor lane outside the data path's 1010 delay, in the same direction as the model's late margin against the lane's in `model_sampler_late`. Candidates are the training launch, which `char_launch` gives as a mean over three edges with 12.5 to 21.0 ps of spread, and the clock path table. The falling edges at fast sit 12 ps further ahead than the rising ones, which fits the TX driver's short falls (`tx_fall_edge`), but the loop does not count them.

## RX data path under 1010

The model takes the RX data path's delay at each code from `tables/rx_delay.txt`, which `char_rx` measures with one pulse in every 3.8 ns (1.05 ns high). `run_pattern` checks that delay under the Track lane's 1010. It drives two copies of the RX data path at one code through the channel from a 30 ohm bench driver, as `char_rx` does, one with 1010 at 2 Gb/s and one with `char_rx`'s pulse, and follows every pad edge from 8 to 22 ns through the front end, the four deskew stages and the delay inverter to the sampler input. The pulse path must reproduce the table, so it shows how far the run itself is from `char_rx`.

```
make lane-track-pattern CORNER=typical
```

It runs in the Track run's folder, `build/run/lanevar-track-CORNER`, at the `track_lock_code` of the `model.txt` there, or at the code given by `run_pattern --code N`. It fails when a pad edge has no crossing within 450 ps at the next node, or when a path gives fewer edges of either sense than it should (8 for 1010, 3 for the pulse).

| figure | meaning |
|---|---|
| `rx_1010_rise_pad_to_front_ps` and the other stage figures (and `fall`, and `rx_pulse`) | mean delay of one stage for rising (or falling) pad edges, from one node's mid-rail crossing to the next |
| `rx_1010_rise_total_ps`, `_min_ps`, `_max_ps` (and `fall`, and `rx_pulse`) | pad to sampler input |
| `rx_table_rise_ps`, `rx_table_fall_ps` | the table's delay at the code, at the corner's own supply and temperature |
| `rx_1010_rise_less_table_ps`, `rx_pulse_rise_less_table_ps` (and `fall`) | each path's total less the table |

### Pattern results

These are hand runs of `make lane-track-pattern` at each corner's Track code, in the Track run's folder, from the schematic. The model's 1010 term is `rise_1010_less_pulse_s` and `fall_1010_less_pulse_s` of the same folder's `tables/rx_history.txt`.

| corner | code | 1010 less table, rise and fall | pulse less table, rise and fall | model's 1010 term, rise and fall |
|---|---|---|---|---|
| typical | 21 | -29.5 and -6.2 ps | -2.3 and -3.6 ps | -26.7 and -3.5 ps |
| slow | 20 | -32.6 and -12.1 ps | -4.1 and -5.8 ps | -27.4 and -7.6 ps |
| fast | 21 | -26.8 and -3.5 ps | 0.0 and -2.3 ps | -25.8 and -2.7 ps |

## Wake

`run_wake` wakes the data lane as the logic does after an idle. The data lane's termination and front end (the `en` pin of `rx_data`) are held low through the operating point, which stands for a long idle, and the forwarded clock runs from the start of the run. The enable then rises in 100 ps at a stated time, where `idle_ctrl` would raise `rx_lanes_on`. The TX holds the lane low until the first word after reset, sends the token and the four preamble words as 1010 (`lane_logic`'s `WAKE_WORDS` set to 5) and PRBS7 after them, so the data lane sees what `tx_launch` sends on wake.

```
make lane-wake CORNER=typical
EXTRACTED=build/extracted make lane-wake CORNER=slow    # after make all extracted
```

The run folder is `build/run/lanevar-wake-CORNER`. `run_wake --codes FILE` takes the codes from a codes file instead of training again, `--deck` stops after writing `wake.sp`, and `--measure` measures a finished run again.

| setting | default | meaning |
|---|---|---|
| `WAKE_ENABLE_NS` | 39.9 (typical), 44.7 (slow), 39.4 (fast) | start of the enable's rise |
| `WAKE_STOP_NS` | 144 | end of the transient, which leaves at least 8 data words |

The RX holds the token in its input register on the word clock rise that holds the token's last bit (with the slip that training leaves, the lane's own alignment), and `idle_ctrl` raises `rx_lanes_on` on the next rise. In the lane bench's PRBS15 runs (`build/run/lane-prbs15-CORNER`, schematic, the cells of f13467c) that rise fell near 39.7 ns at typical, 39.2 ns at fast and 44.5 ns at slow, where the lane's words lay 8 bits off the word boundary. The default enable starts about 0.17 ns after it, for the flop and its wire. The run finds the rise again from its own words and fails when the enable's mid-rail crossing is not within one word clock after it.

These parts of the wake are not modelled:

- The Valid lane and `idle_ctrl` itself. The stated enable stands for the token's detection.
- The wires and buffers that carry `rx_lanes_on` to the lanes, beyond the 0.17 ns allowance.
- The clock park. The bench clocks start from the operating point at 0 ns, about one word before the token, as the TX restarts them for its clock word. They start from a running clock's operating point, so the clock termination's recovery from the park is not in the run (`benches/blocks/clock_wake.sp` runs it alone).
- The neighbours' idle. Both neighbours switch PRBS7 on their own seeds throughout, where the logic would hold them low and then send the preamble in step with the data lane.

The words are compared as the logic takes them. The bits received from the enable on are aligned with the data bits sent after the preamble by `lanemeas compare`, which finds the slip, and every error among them counts. Each word sent from the token on is then compared alone with the word that the RX holds at the rise that holds its last bit. The run fails on any error after the preamble, on fewer than 127 data bits, on a first word after reset that does not start a word, or on token and preamble words that are not 1010.

| figure | meaning |
|---|---|
| `enable_ns`, `logic_enable_rise_ns`, `enable_after_rise_ps` | the enable's mid-rail crossing, the word clock rise on which the logic would raise `rx_lanes_on`, and the first less the second |
| `wake_bits`, `wake_errors` | data bits compared after the preamble, and the errors among them |
| `wake_first_correct_word`, `wake_first_correct_ns` | the first word held after the enable that equals the word sent (0 is the token, 1 to 4 the preamble, 5 and on the data), and the time from the enable to the rise that holds it |
| `wake_settled_ns` | the time from the enable to the rise that holds the first word from which every later word is correct |
| `wake_words_compared` | words held after the enable and compared |

### Wake results

The run at typical (`build/run/lanevar-wake-typical`) took the drawn cells' extracted netlists (`EXTRACTED=build/extracted`) and the schematics of every other cell, at the model's codes (pull-up 15, pull-down 14, deskew 22). Its enable crossed mid-rail at 39.950 ns, 223.5 ps after the word clock rise at 39.727 ns on which the logic would raise `rx_lanes_on`. The sampler input (`sdata`), held high while the front end was off, first crossed mid-rail at 41.69 ns and followed the pad's 1010 from there.

| figure | typical | source |
|---|---|---|
| errors after the preamble, data bits compared | 0 in 144 | schematic with extracted cells |
| enable to the first correct word | 23.77 ns (word 4, the last preamble word) | schematic with extracted cells |
| enable to the first word from which every word is correct | 23.77 ns | schematic with extracted cells |
| enable to the first data word | 31.77 ns | schematic with extracted cells |

The word held at 47.7 ns (word 2) was wrong in 8 bits, because its bits were sampled while the front end was off. The word held at 55.7 ns (word 3) was wrong in one bit, the one sampled across the wake. The wake deck took 2,707 CPU s for 144 ns (9.4 CPU s a simulated bit, 98,158 Newton iterations) with the machine's one-minute load average between about 3 and 12 on 8 cores. Slow and fast have not been run to the end.

## Tests

`make test-lane-runs` tests `edges` on waveforms with known answers and on the broken files in `tests/cases/lane_runs`, and runs the wrapper's testbench in Icarus. It also measures written wake runs with `run_wake --measure`: words on the word boundary and 8 bits off it, with known first correct words and enable rises, a wrong data bit, an enable ahead of the logic's rise and one a word clock after it, a preamble in the other phase, garbled words and a missing enable waveform.
