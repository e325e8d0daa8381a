# Lane bench

The lane bench simulates one data lane and the forwarded clock on transistors, from the TX launch flops through the pads and the package channel to the RX words. The lane's logic (PRBS generator, gearboxes and the deskew decoder) runs in Icarus through `d_cosim`. The data lane carries PRBS7, and both neighbours of the data line switch on their own PRBS7 seeds. The forwarded clock pair is placed on the two inner lines of a four-line channel (`stripline4`), so each leg has the other leg on one side and a quiet line on the other.

You run it at one corner with:

```
make lane CORNER=typical
```

The run folder is `build/run/lane-CORNER`. Under signoff, `benches/lane/run_lane` uses signoff's folder and corner header instead. With `--deck`, run_lane writes the deck and its inputs into the run folder and stops before the simulation. With `--measure`, it takes every figure again from a finished hand run's waveforms, without simulating, and prints the cost that the run recorded in `cost.txt`.

## Codes

The lane runs with the impedance and deskew codes of a codes file. The file holds one `name = value` line for each code, and lines starting with `#` are comments. A missing, repeated or unknown name, a value outside 0 to 31 or any other line stops the run (`benches/lane/read_codes`).

| name | meaning |
|---|---|
| pu_code | pull-up code of every TX driver in the slice |
| pd_code | pull-down code of every TX driver in the slice |
| deskew_code | deskew code of the data lane |

By default run_lane writes `codes.txt` from the logic's training on the model at the run's corner (`saulane_model run --codes`), after calibrating the driver on the transistor replica and characterising the blocks. The lane trains, runs and compares at its corner's own supply and temperature only, so the data and clock paths are characterised at that point alone (`characterise --corner-only`), and the model trains there with no ramp, idle or wake (`--ramp-words 0 --idle-words 0`). The model stops with an error if it is ever asked for another point. The model bench keeps the full grid of three supplies and three temperatures. The impedance codes enter the TX drivers as rail nets. The deskew code enters the logic as five static rails through 1 kohm, and the logic's decoder drives the 31 unit enables of the deskew line through `dac_bridge` and 200 ohm.

You can give the codes instead:

```
make lane CORNER=typical CODES=my_codes.txt
```

The file is checked before anything else runs, and it is read and copied but never written. The driver is still calibrated, the blocks characterised and the slice trained, because the model's figures need the tables, but the trained codes go to `model_codes.txt` and are only printed. With `--deck` and given codes, run_lane writes the deck alone, without calibration, characterisation or training. The codes that the deck was written with are kept in `lane_codes.txt`. Given codes are for hand runs, and run_lane refuses them under signoff, whose lane must run the logic's own codes.

## Run length

The logic's reset is released at 5.5 ns, and the first PRBS word is registered near 7 ns. At typical it leaves the TX pad near 14.6 ns, and its first edge reaches the RX pad near 17.8 ns. The RX gearbox loads each word where the RX word clock falls, and run_lane samples the words 1 ns after each fall. The first word that holds only PRBS bits is loaded at 27.7 ns at typical, 27.2 ns at fast and 28.5 ns at slow. The words before it hold the reset's zeros. The first word sent is zero as well, so a word of zeros would match it and count, and the compare therefore starts at 25 ns (`LANE_WORDS_NS`). The run stops at 88 ns (`LANE_STOP_NS`), which leaves 8 words (128 bits) at every corner. The eighth is sampled at 85.5 ns at slow, 2.5 ns before the stop, and a ninth would need a 94 ns run. A run that leaves fewer than 127 bits fails in the compare, and run_lane prints the number of bits compared.

The reset's release also sets the RX word clock's phase, because the RX gearbox toggles its word clock on every RX divider edge after the release. The divider has an edge near 3.7 ns at typical, 3.2 ns at fast and 4.5 ns at slow, and the next 4 ns later. The release at 5.5 ns falls between the two at every corner and about 1.5 ns or more before the first PRBS word is registered (7.03 ns at fast), so every corner loads its words on the same bytes. Released at 4 ns, the reset came after the first edge at slow only, and slow's first whole word came a byte later.

The RX-pad eye and the capture margins are taken from 30 ns (`LANE_SETTLE_NS`) to the stop, 116 UI. Starting them earlier would make the eye look worse than the link is, because the RX pad still carries the channel's slow settling from the run of zeros before the first PRBS word. From 24 ns the eye at typical was 369 mV and 0.904 UI, against 374 mV and 0.917 UI from 30 ns, in the same run. In the 100 ns run at typical (`build/run/lanecut-base-typical`), the eye from 30 to 88 ns was the same as from 30 to 100 ns (374.4 mV, 0.892 UI).

## Cost

The chain's cost at typical and slow was measured by hand (`EXTRACTED=build/extracted`, the extracted sampler, SR latch and delay inverter) with the machine's load average between about 6 and 7 on 8 cores. The run before is the chain as it was, with the full 3 by 3 tables and a 100 ns deck (`build/run/lanecut-base-typical`), and the runs after are the present chain (`build/run/lanecut-final-CORNER`).

| CPU s | typical, before | typical | slow |
|---|---|---|---|
| calibration on the replica | 27.3 | 26.6 | 27.3 |
| characterisation | 272 | 133.6 | 138.9 |
| training on the model | 3.8 | 1.5 | 1.3 |
| lane deck | 772.7 (100 ns) | 697.6 (88 ns) | 649.1 (88 ns) |
| whole chain (`bench_cpu_s`) | about 1,080 | 865.2 | 822.3 |

Run as CI runs it (`signoff sim signoff/saulane.toml lane --corner CORNER`, load 3 to 13 on 8 cores), the chain took 845.5 CPU s at slow and 901.8 at fast, with 128 bits compared and 0 errors at both. The run before did not print its training's CPU, and 3.8 CPU s is the same model run (with its idle and wake) repeated by hand on its tables. At the corner's own point the tables of `--corner-only` are the full grid's rows, number for number, at typical and slow (`build/run/lanecut-charfull-CORNER`, the full grid made beside them), and the training and the model's figures on them are the same. The clock run keeps all three supplies for that reason. A clock run of the corner's supply alone took other time steps and moved the legs by 1.1 and 1.7 ps at typical and by 0.1 ps at slow, and the trained deskew code then moved from 22 to 23 at typical and from 22 to 20 at slow (`build/run/lanecut-new-CORNER`).

## PRBS15

The lane bench and its signoff rows run PRBS7. A hand run on PRBS15 (x^15 + x^14 + 1) is made with:

```
make lane-prbs15 CORNER=typical
```

Its run folder is `build/run/lane-prbs15-CORNER`, and it takes `CODES` as the lane bench does. The logic is built with `lane_logic`'s `LONG_MODE` parameter set and its seed at 27756 (0x6c6c), and both neighbours switch on PRBS15 with seeds 5471 and 23209, against 19 and 101 on PRBS7. Everything else is the lane bench's, and the bits received are compared with the TX words that the logic sent.

An 88 ns run compares 8 words, so a PRBS15 run at a seed picked at random would seldom hold one of its long runs. The seed starts the sequence 60 bits before PRBS15's run of 15 ones, which is followed at once by its run of 14 zeros, a lone one and a run of 13 zeros. The 60 bits before it hold runs of one to three bits and end in 1010. The longest runs therefore fall among the compared bits and inside the eye's window, even when the compare starts a word later. `compare` prints the longest run of equal bits among the compared bits whose both ends are compared (`longest_run`), and a PRBS15 run fails when it is shorter than 9 bits.

The run at typical (`build/run/lane-prbs15-typical`, schematic with estimated wire loads, the cells of f13467c and the lane scripts of 3e790e5) ran at the model's codes (pull-up 15, pull-down 14, deskew 23). Its lane deck took 1,307 CPU s for 100 ns (6.54 CPU s a simulated bit, 66,893 Newton iterations, 133 rejected steps) on a machine whose load average rose from about 4 to about 10 on 8 cores during the run.

| figure | typical | source |
|---|---|---|
| errors, bits compared | 0 in 144 | schematic |
| longest run of equal bits among them | 15 (ones), with runs of 14, 13 and 12 zeros | schematic |
| RX-pad eye height and width, neighbours switching | 354 mV, 0.905 UI | schematic |
| model eye of the same bits, and its difference | 398 mV (12.2%), 0.920 UI (1.65%) | model against schematic |
| deserialiser's least setup and hold | 382.6 ps, 186.1 ps | schematic |

Its margins at the sampler are in the next section. `run_lane --measure --prbs15` on the same folder gave the same figures. Slow and fast are not run on PRBS15.

## Margins at the sampler

The lane's margins at the sampler are taken from the data crossings at the sampler input (`sdata`) against the rising crossings of both sampling clocks (`sckp`, `sckn`), all at VDD/2, from 30 ns (`lanemeas margin` with both legs). The early margin is the least time from a data crossing to the next sampling-clock rise, and the late margin the least time from a rise to the next data crossing.

The model's margins of the same bits are printed beside them. `saulane_model margins` launches the victim's bits at their TX-pad crossings in the lane and the neighbours' bits at their PWL edges, at the lane's codes, supply and temperature, with no jitter, noise or front-end offset. The bits that CKP samples are found from the forwarded clock's rise at the TX pads, half a UI after the data. The model's own clock placement from its tables then sets the instants. `model_sampler_*` are in the same terms as the lane's figures. `model_decision_*` place each crossing at the sampler's decision point as the model's margin rows do (the flip delay earlier, with the sampler offset), so the early margin grows and the late one shrinks by the flip delay.

The PRBS7 lane bench at typical (`build/run/lane-typical`, `benches/lane/run_lane` of 3e790e5 by hand on the same cells, the same codes, 0 errors in 144 bits, RX-pad eye 374 mV and 0.892 UI, model eye 7.48% and 3.74% off, as in the PRBS7 rows' CI of 09315fd) and the PRBS15 run above gave:

| figure | PRBS7 | PRBS15 | source |
|---|---|---|---|
| lane's early and late margin at the sampler input | 0.309 UI (154.6 ps, CKN), 0.538 UI (269.1 ps, CKP) | 0.287 UI (143.3 ps, CKN), 0.548 UI (274.1 ps, CKP) | schematic |
| model's margins of the same bits, same terms | 0.308 UI (154.0 ps), 0.586 UI (292.9 ps) | 0.303 UI (151.7 ps), 0.585 UI (292.3 ps) | model |
| model less lane, early and late | -0.6 ps, +23.8 ps | +8.3 ps, +18.2 ps | model against schematic |
| model's margins of the same bits at the decision point | 0.399 UI, 0.515 UI | 0.394 UI, 0.516 UI | model |
| model's own margins in its training run (seed 1, no ramp) | 0.373 UI, 0.480 UI | 0.373 UI, 0.480 UI | model |

In both runs the model's late margin lies 18 to 24 ps above the lane's, while the early margins agree within 9 ps. On PRBS15 its least early margin falls on the rise of the lone one after the 14 zeros, while the lane's four least early margins (143.3 to 148.5 ps) fall on CKN rises elsewhere in the run. The PRBS7 lane deck took 1,220 CPU s (6.10 CPU s a simulated bit) with the machine's load average between about 6 and 8 on 8 cores.

## Figures

| figure | meaning |
|---|---|
| cpu_seconds, simulated_ns, cpu_per_bit_s | user CPU time of the lane's ngspice run and CPU seconds for each simulated bit |
| calibrate_cpu_seconds | user CPU time of the driver calibration on the replica |
| char_cpu_seconds | CPU time of the model's block characterisation (printed by `characterise`) |
| training_cpu_seconds | user CPU time of the logic's training on the model |
| bench_cpu_s | user and system CPU time of the whole chain: calibration, characterisation, training, the lane's run and every measure |
| newton_iterations, rejected_steps | ngspice's transient iterations and rejected time points |
| model_margin_early_ui, model_margin_late_ui | the model's margins in its training run (decision point, its own bits and random terms) |
| shift, bits, errors | bit compare of the RX words against the TX words (`lanemeas compare`) |
| longest_run | longest run of equal bits among the compared bits, both ends compared |
| ck_spacing_ps, ck_spacing_min_ps, ck_spacing_max_ps | time from a CKP rise to the next CKN rise at the samplers, mean and extremes over the window |
| eye_height_mv, eye_width_ui | RX-pad eye with the neighbours switching |
| model_eye_height_mv, model_eye_width_ui, model_height_error_pct, model_width_error_pct | the model's RX-pad eye of the same bits and its difference from the lane's |
| sampler_early_ui, sampler_late_ui | the lane's margins at the sampler input, both legs |
| model_sampler_early_ui, model_sampler_late_ui | the model's margins of the same bits in the same terms |
| model_less_lane_early_ps, model_less_lane_late_ps | model less lane, ps |
| model_decision_early_ui, model_decision_late_ui | the model's margins of the same bits at the sampler's decision point |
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

`make test-lane` runs `benches/lane/test_tools`, which tests:

- `crossings` on clocks with known spacing, edge shifts and crossing times (`crossings times`, rises and falls apart), and on the broken files in `tests/cases/lane`,
- `read_codes` on a good codes file and on each broken one there,
- run_lane with given codes: the deck's driver and deskew pins carry them, the given file is left as it was (also when it is the run folder's own `codes.txt`), every broken codes file stops the run before anything is written, and signoff's run refuses them,
- the PRBS7 and PRBS15 decks' logic parameters and neighbour seeds,
- `pwl_prbs` against the two polynomials, PRBS15's period, balance and longest runs, and its refusals,
- `lane_logic` in Icarus (`lane_logic_tb.sv`): the PRBS7 words at the default parameters and the PRBS15 words at the run's seed follow their recurrences over 2,100 words, and the run of 15 ones starts at bit 60; with `WAKE_WORDS` at 5 the first five words are 1010 (0x5555) and the sixth is not, and the PRBS7 words after them are those that the generator would have sent there; 31 wake words are refused when the logic is built,
- `model_compare` on written waveforms with the model's unit tables, where the margins and eye are known, with CKP on the even and on the odd bits, and on a clock too far from half a UI, missing or garbled figures, sent bits, codes, tables and waveforms.

The full given-codes run and `--measure` are not run by the tests, because both need a finished transistor run.
