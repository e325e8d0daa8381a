# Lane bench

The lane bench simulates one data lane and the forwarded clock on transistors, from the TX launch flops through the pads and the package channel to the RX words. The lane's logic (PRBS generator, gearboxes and the deskew decoder) runs in Icarus through `d_cosim`. Both neighbours of the data line switch on their own PRBS7 seeds. The forwarded clock pair is placed on the two inner lines of a four-line channel (`stripline4`), so each leg has the other leg on one side and a quiet line on the other.

You run it at one corner with:

```
make lane CORNER=typical
```

The run folder is `build/run/lane-CORNER`. Under signoff, `benches/lane/run_lane` uses signoff's folder and corner header instead. With `--deck`, run_lane writes the deck and its inputs into the run folder and stops before the simulation.

## Codes

run_lane reads the impedance and deskew codes from `codes.txt` in its run folder. The file holds one `name = value` line for each code, and lines starting with `#` are comments. A missing, repeated or unknown name, a value outside 0 to 31 or any other line stops the run.

| name | meaning |
|---|---|
| pu_code | pull-up code of every TX driver in the slice |
| pd_code | pull-down code of every TX driver in the slice |
| deskew_code | deskew code of the data lane |

run_lane writes `codes.txt` from the logic's training on the model at the run's corner (`saulane_model run --codes`), after calibrating the driver on the transistor replica and characterising the blocks. The impedance codes enter the TX drivers as rail nets. The deskew code enters the logic as five static rails through 1 kohm, and the logic's decoder drives the 31 unit enables of the deskew line through `dac_bridge` and 200 ohm.

## Run length

The logic's reset is released at 4 ns, and the first PRBS word is registered near 7 ns. At typical it leaves the TX pad near 14.6 ns, and its first edge reaches the RX pad near 17.8 ns. It appears in the RX words at the word clock edge near 31.5 ns. Every figure is taken from 30 ns (`LANE_SETTLE_NS`), and the run stops at 100 ns (`LANE_STOP_NS`). At typical 90 ns leaves 8 words (128 bits) for the compare, with the last sample at 88.5 ns, but the RX word clock comes later at slow, where 90 ns left 7 words (112 bits), so the run keeps 10 ns spare. A run that leaves fewer than 127 bits fails in the compare.

The RX-pad eye and the capture margins therefore cover 120 UI, 7 bits short of a PRBS7 period. Starting them earlier would make the eye look worse than the link is, because the RX pad still carries the channel's slow settling from the run of zeros before the first PRBS word. From 24 ns the eye at typical was 369 mV and 0.904 UI, against 374 mV and 0.917 UI from 30 ns, in the same run.

## Figures

| figure | meaning |
|---|---|
| cpu_seconds, simulated_ns, cpu_per_bit_s | user CPU time of the lane's ngspice run and CPU seconds for each simulated bit |
| calibrate_cpu_seconds | user CPU time of the driver calibration on the replica |
| char_cpu_seconds | CPU time of the model's block characterisation (printed by `characterise`) |
| newton_iterations, rejected_steps | ngspice's transient iterations and rejected time points |
| shift, bits, errors | bit compare of the RX words against the TX words (`lanemeas compare`) |
| ck_spacing_ps, ck_spacing_min_ps, ck_spacing_max_ps | time from a CKP rise to the next CKN rise at the samplers, mean and extremes over the window |
| eye_height_mv, eye_width_ui | RX-pad eye with the neighbours switching |
| deser_setup_ps, deser_hold_ps | least setup and hold of the deserialiser's capture elements |

## Solver settings

The deck sets `xtrtol=5`, a 7 ps maximum step and KLU. ngspice forces `trtol` to 1 when XSPICE devices are present, which makes the lane reject many time steps. Two checks cover the settings:

```
make lane-steps    # edges against a 2 ps step run with the default tolerances, 30 to 40 ns
make lane-op       # operating point with and without KLU at every corner
```

`lane-steps` fails when an edge of `sdata`, `sckp` or `sckn` moves by more than 2 ps. It runs two ngspice processes at once. The step across a sampler clock edge is held at the maximum step and not cut by the truncation error estimate, so the maximum step sets the edge error: with 10 ps the edges landed up to 3.04 ps (`sckp`) from the reference at typical, and with 7 ps within 1.31 ps (`sdata`), 1.55 ps (`sckp`) and 1.32 ps (`sckn`), at 8.17 CPU s a simulated bit against 6.52 (40 ns runs, `build/run/lanecpu-step7`).

The lane's cost is set by its time points. At typical about 1,600 PSP transistors take about 21 ms of CPU for each Newton iteration, and a time point takes close to 4 iterations. Something in the lane switches at nearly every instant, so most steps sit at the maximum step, and the breakpoints of the bench clocks and the neighbours' PWL corners add about 15%, since ngspice cuts the step to a tenth after each one. Settings that lengthen the steps move the edges further from the reference, and settings that bring them within 2 ps cost more than the present ones. `lane-op` fails when either operating point fails, and prints the largest node difference between the two at each corner. KLU can first meet a singular matrix and then converge through gmin stepping. At typical and fast its operating point left the odd sampler at its metastable point and latches of the odd path in their other states, which the first clock edges overwrite.

## Tests

`make test-lane` tests `crossings` and `read_codes` on signals with known answers and on the broken files in `tests/cases/lane`.
