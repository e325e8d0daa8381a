# saulane

saulane is one slice of a die-to-die PHY for chiplets on an organic package, on IHP SG13G2 1.2 V CMOS. A slice carries 16 single-ended data lanes, a Valid lane and a Track lane at 2 Gb/s NRZ, and a differential forwarded clock at 1 GHz. Clocking is half rate: the even sampler fires on the rising edge of the CKP leg and the odd sampler on the rising edge of the CKN leg. The TX launches the clock 0.5 UI (250 ps) after the data, and the clock and data paths are built from the same cells so that they match at the sampler and move together with supply and temperature. There is no equaliser. The slice trains itself: the logic calibrates the driver impedance against an off-chip 300 ohm resistor, centres every lane's deskew code on its own edges, and the Track lane keeps the codes centred.

This release holds one data lane and the forwarded-clock path as transistors, the impedance calibration replica, the training logic in SystemVerilog, the bit-by-bit C++ model of the whole slice around the Verilated logic, the package channel model and the measurement code. Idle and wake are in the logic and the model. The drawn cells are not built yet (see [Open items](#open-items)), and `doc/datasheet.rst` is the guide for the user who integrates the slice.

## Block diagram

```
TX die                                                                RX die
 tx_word 16b --> tx_gearbox 16:8 --> kit flops --> 8:1 latch-mux --> tx_driver 30R --> pad
 @125 MHz         @250 MHz                      serializer          5b pu, 5b pd cal.     |
                                                   ^ last select                          | 25 mm stripline
 clk0  1 GHz --> tx_divider /2 /4 /8               | tx_clock_select (0 or 90 deg)        | two neighbours
 clk90 1 GHz --> tx_clock_select --> replica tx_mux2 --> tx_driver --> pads txckp/txckn   v
                                                                                          pad
 rx_word 16b <-- rx_gearbox 8:16 <-- kit buffers <-- rx_deserializer 2:8 <-- sr_latch <-- sampler x2 <-- delay_inverter
 @125 MHz                                              ^ rx_divider              ^ ckp/ckn             <-- deskew_stage x4
                                                                                 |                     <-- rx_frontend
 rxckp/rxckn pads --> clock_receiver (100R diff, frontend per leg) --> clock_buffer (RC replica, tree)   <-- rx_termination 50R
```

## Results

Every figure is from the schematic with estimated wire loads (`wire_scale = 1`), from the channel model, or from the C++ model, as the source column says. Rows marked CI come from `.ci/run` (`signoff run signoff/saulane.toml`) on a clean clone of this release; the others name their hand run. The lane runs carry PRBS7 through pads and channel with both neighbours switching on their own seeds, with the codes that the logic found on the model at the same corner.

| figure | typical | slow | fast | specification | source and run |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 in 144 | 0 in 128 | 0 in 144 | 0 errors, at least 127 bits, on extracted samplers | schematic samplers, CI of 09315fd |
| RX-pad eye height at the best instant | 374 mV | 467 mV | 292 mV | at least 250 mV at slow | schematic, CI of 09315fd |
| RX-pad eye width at mid-rail | 0.892 UI | 0.849 UI | 0.905 UI | at least 0.7 UI at slow | schematic, CI of 09315fd |
| model against transistors, RX-pad eye height, same bits | 7.5% | 6.2% | 8.1% | at most 20% | model and schematic, CI of 09315fd |
| model against transistors, RX-pad eye width, same bits | 3.7% | 7.3% | 3.6% | at most 20% | model and schematic, CI of 09315fd |
| model margin before and after the sampler's decision point, Track through a 100 C ramp and a 5% supply step | 0.351, 0.466 UI | 0.327, 0.463 UI | 0.390, 0.440 UI | at least 0.15 UI | model, CI of 09315fd |
| logic bench failures and cases, reset test unknown and checked bits | 0 and 18 (1 listed miss, `training_skews`), 0 and 508 | | | 0 failures, at least 7 cases, 0 unknown, at least 1 checked | logic, CI of 09315fd |
| word clocks from a wake request to error-free data; errors and moved codes after an idle through 50 C and 5% | 9; 0, 0 | 9; 0, 0 | 9; 0, 0 | at most 8 (stretch) | model, CI of 09315fd |
| pull-up impedance after calibration, 10 mismatch samples | 29.2 to 31.0 ohm | 29.5 to 31.0 ohm | 29.5 to 31.3 ohm | 27 to 33 ohm | schematic, `make zcal`, mismatch by `signoff sim` |
| pull-down impedance after calibration, 10 mismatch samples | 29.0 to 30.9 ohm | 29.2 to 30.8 ohm | 29.3 to 31.5 ohm | 27 to 33 ohm | schematic, as above; fast from `signoff sim build/scratch/cur.toml zcal --corner fast --samples 10` with Gear steps |
| channel insertion loss at 1 GHz | 4.98 dB | same | same | 4.5 to 5.5 dB | channel model, `make channel` |
| largest deskew step | 10.5 ps | 13.7 ps | 7.9 ps | at most 15 ps | schematic, CI of 09315fd |
| deskew range, code 0 to 31 | 285 ps | 368 ps | 214 ps | at least 150 ps | schematic, CI of 09315fd |
| fall minus rise at the sampler input, worst of codes 0 to 31 | 2.6 ps | 7.2 ps | 2.6 ps | own row, at most 15 ps | schematic, CI of 09315fd |
| TX launch error, worst edge | 14.2 ps | 24.9 ps | 11.8 ps | at most 50 ps | schematic, CI of 09315fd |
| launch error in the training and the mission launch | 2.6, -0.3 ps | 6.5, -1.1 ps | 2.8, 0.7 ps | model inputs | schematic, CI of 09315fd |
| clock against data path, worst of data rise and fall against CKP and CKN | 19.9 ps; 14.5 to 43.0 ps over 10 mismatch samples | 28.3 ps | 26.1 ps | at most 50 ps | schematic, CI of 09315fd |
| CKP against CKN leg skew | 2.8 ps | 2.0 ps | 2.2 ps | 12 ps planned | schematic, CI of 09315fd |
| sampler offset, mean plus 3 sigma of 20 mismatch samples | 22.5 mV | not rerun | not rerun | at most 25 mV | schematic, CI of 09315fd at typical |
| sampler offset, no mismatch | 2.9 mV | 2.2 mV | 4.1 mV | | schematic, `make sampler`, before this release's sampler |
| front-end trip point, mean minus and plus 3 sigma of 10 mismatch samples | -23.2 and +22.1 mV | | | own row, within 30 mV | schematic, CI of 09315fd |
| front-end trip-point sigma, 16 instances in one deck | 10.6 mV | 10.3 mV | 11.1 mV | model input | schematic, CI of 09315fd |
| energy per bit | 8.40 pJ | 6.25 pJ (before the full-size replica) | not run | at most 20 pJ at typical | schematic, `signoff sim build/scratch/int5.toml power --corner typical` on 9a848ea's power deck and this release's cells at typical, `make power` at slow |
| idle over active power | 6.6% | 6.3% (before the full-size replica) | not run | at most 20% at typical | schematic, `signoff sim build/scratch/int5.toml power --corner typical` on 9a848ea's power deck and this release's cells at typical, `make power` at slow |
| clock-to-data drift at code 16 | 9.4 ps | 16.1 ps | 6.8 ps | at most 50 ps (stretch 25 ps) | schematic, CI of 09315fd |
| deskew step under PRBS7, code 15 to 16 to 15 | not run | 0 errors in 224 bits | not run | no errors (plan) | schematic, `make lane-step` by hand (`build/run/lanevar-step-slow`), outside CI |
| Track lane's rising and falling edges against the sampler's decision points at the model's Track code | 3.7 and 7.2 ps early (code 22, step 9.0 ps) | not rerun (33.2 ps early before the 1010 term) | not rerun (18.7 ps early before the 1010 term) | within one deskew step | schematic, `make lane-track` by hand (`build/run/lanevar-track-CORNER`), outside CI |

CI of 09315fd (`.ci/run` on a clean clone with an empty HOME, 3,817 s on 8 cores) ended SIGNOFF FAIL: every row that has a bench is met, path_match again among them, except energy and idle_power, which gave no value because the power bench's idle run failed its transient operating point under KLU. KLU is taken out of the power deck since, and those two rows come from `signoff sim` of the power bench at typical on the same cells. The six flow rows are pending. The TX driver's falling pad edge now keeps up with its rising one, the sampler decides about a third sooner after its clock crossing, and the model adds the data path's 1010 term, so its trained codes sit 4 to 9 codes above the mid code (`deskew_centre` in the pending list) and its early margin is the smaller one. The impedance rows' mismatch samples run at typical in CI; the slow column is from an earlier release's hand run and the fast column from `signoff sim` with 10 samples at fast, and the sampler offset's slow and fast columns are not rerun with this release's sampler.

## Corners not in the table

The specification's corners are typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). Each block's shortest bench was also run once by hand at the crossed corners sf and fs at both ends of supply and temperature, ss at 1.26 V and -40 C, ff at 1.14 V and 125 C, and ss and ff with their passives at the opposite ends (`tools/corner_header` names them). No row of the configuration covers them, and the whole lane was not run there.

| block and bench | crossed-corner result (schematic) |
|---|---|
| deskew line, `deskew_line.sp` | largest step 8.0 to 13.4 ps, range 217 to 362 ps |
| data path split, `rise_fall.sp` | fall minus rise, worst of codes 0, 7, 16, 23 and 31: 0.5 to 7.5 ps with this release's front end (`build/run/frontend-new-rise_fall-CORNER`) |
| front end, `rx_front_bias.sp`, `rx_front_pad.sp`, `rx_front_loop.sp`, `frontend_wake.sp` | PRBS7 delay spread at most 7.3/5.1 ps (rise/fall, at ss_cold, 0 errors, `build/run/frontend-new-rx_front_pad-CORNER`); trim loop phase margin 54 to 83 degrees over eleven corners (`build/run/frontend-new-rx_front_loop-CORNER`); wake settles within 24.1 ns at every corner, sf_hot setting it (`build/run/frontend-r140-frontend_wake-sf_hot`); idle current 5.6 to 7.5 uA a front end |
| sampler and back end, `sampler_offset.sp`, `rx_back.sp` | offset without mismatch 3.0 to 8.8 mV (ff_wcs), 0 errors, least setup 321 ps, least hold 114 ps, with this release's sampler (`build/run/int5-crossed`) |
| calibration, `run_zcal` | pull-up 29.8 to 31.0 ohm, pull-down 29.8 to 31.5 ohm |
| driver, `tx_driver_z.sp` | 30 ohm at codes 11 to 19, at least 5 codes spare at each end |
| TX blocks, `tx_slice.sp`, `tx_divider.sp`, `tx_clock_select.sp`, `pad_cap.sp` | 0 errors in 40 bits, launch 225 to 260 ps, select skew within 2.8 ps, pad 122 to 128 fF, with this release's driver (`build/run/int5-BLOCK-CORNER`) |

## Using it

You need ngspice 45 with the SG13G2 kit in `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys with read_slang, CMake and a C++17 compiler, and `signoff`, the project's sign-off tool. Only a run of `signoff run signoff/saulane.toml` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Install the packages (Debian), build and run the tests:

```
make setup
make all test
```

Run one bench at one corner (typical, slow or fast):

```
make lane CORNER=slow
```

The run folder is `build/run/lane-CORNER`. The lane bench first calibrates the driver on the transistor replica, characterises the blocks at that corner (`benches/model/characterise`), trains the slice on the model and writes the codes it found to `codes.txt`, and only then simulates the transistor lane with them. Other benches run the same way (`make model-bench`, `make zcal`, `make power`, `make match`, `make drift`, `make deskew`, `make sampler`, `make channel`, or `benches/run_deck DECK` with `CORNER` set). `make logic-bench` runs the logic's self-checking bench around the model, and `make plots` remakes every committed plot from its run. `make flow` takes the slice logic with its gearboxes through the stock OpenROAD flow, as CI does (`benches/flow/README.md`). Two runs stay outside CI because of their length: `make lane-step` steps a lane's deskew code under data at slow, and `make lane-track` runs the Track lane on transistors (`benches/lane_runs/README.md`). CI runs `.ci/run`, which runs `make setup`, builds from source, runs `make test` and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Training

After reset the logic calibrates the driver, then the data lanes and Valid train one after another in training mode. The TX sends 1010 on the 90 degree clock, so each lane's edges reach its sampling instants, and one shared eye trainer finds the lane's even and odd edge codes apart by early and late votes and averages them. Track trains on its own loop meanwhile. When every lane has balanced or reached its vote limit and Track has locked, one sideband handshake switches the TX to the mission launch and PRBS7. One checker then visits the lanes in turn, locking on each for 8 words and checking the next 32, and a marker word aligns the lanes one after another. A lane whose votes never balance, or whose PRBS check fails, ends in its time-out flag while the others train. In mission mode the Track lane votes on its even sampler, and each step of 64 votes is added to every data lane, which keeps its trained code and the Track offset apart and clamps only their sum. One adder visits the lanes' code registers in turn while Track counts votes, so a step reaches every lane within 21 word clocks (Track's 4 word clocks of settling, then one lane a word clock), and no code moves while the lanes are off.

Every lane's word is registered once on the RX word clock before the logic decides anything, so `rx_valid` and `rx_data` come one word clock after the gearbox's word. On the model with the committed tables, reset to `trained` takes 3,087, 3,097 and 3,187 word clocks (25 us) at typical, slow and fast (`build/run/model-lean2-CORNER`).

| step | time-out (word clocks) | flag |
|---|---|---|
| impedance calibration | 1024 | `zcal_fail`, codes held at 16 |
| sideband acknowledge | 256 | status bit, `trained` stays low |
| eye training, per lane | 40 vote blocks an edge | `lane_timeout[n]` |
| eye barrier, all lanes in turn | 14,077 | status bit |
| Track lock | 1024 | `lane_timeout[17]` |
| PRBS check, all lanes in turn | 1024 | `lane_timeout[n]` for a lane with any error or no lock |
| word alignment | 64 a lane once the marker is seen, 1024 in all | `lane_timeout[n]` |

The slice idles on Valid. After four words with Valid low, `tx_ready` falls and no user word is taken, the RX turns off the data and Track lanes' terminations and front ends (`rx_lanes_on` low) and keeps every code, and the TX parks both forwarded-clock legs low eight word clocks later, on a word boundary (`tx_clock_park`). Valid's front end and the clock receiver stay on. When `tx_valid` rises again the TX restarts the clock, sends one token word (Valid high, data 1010) and a four-word preamble (Valid low, data 1010), and then raises `tx_ready`. The token and preamble are sent even when the clock has not parked yet. Track stays frozen while the lanes are off. The TX half of the logic runs on its own word clock (`tx_clk`), because the RX word clock stops with the parked forwarded clock.

## Registers

Reads are registered: `reg_rdata` shows the address given at the previous clock edge. Unmapped addresses read 0.

| address | access | contents |
|---|---|---|
| 0x00 | RW | bit 0 restart (write 1, reads 0); bit 1 PRBS15 (0 is PRBS7); bit 2 deskew override; bit 3 impedance override |
| 0x01 | RO | bit 0 trained, 1 zcal_fail, 2 track_locked, 3 track_saturated, 4 sb_req, 5 tx_train, 6 to 10 step time-outs (calibration, sideband, eye barrier, Track lock, alignment), 11 calibration busy, 15:12 sequencer state |
| 0x02, 0x03 | RO | `lane_timeout[15:0]`, `lane_timeout[17:16]` |
| 0x04 | RO | pull-up code [4:0], pull-down code [12:8] |
| 0x05 | RW | impedance override: pull-up [4:0], pull-down [12:8] (reset 16) |
| 0x06 | RO | Track code [4:0], Track offset [15:8] (two's complement) |
| 0x07, 0x08 | RO | lanes 0 to 15: vote limit reached, PRBS check passed |
| 0x09 | RO | Valid lane: bit 0 vote limit reached, bit 1 PRBS check passed |
| 0x0A | RO | bit 0 `rx_lanes_on`, bit 1 RX idle, bit 2 RX waking, bits 15:8 idle entries since reset (saturating at 255) |
| 0x0B | RW, RO | [4:0] lane whose PRBS errors 0x60 counts (0 to 16, reset 0); [12:8], read only, the lane that the eye trainer or the checker is on |
| 0x20 + n | RO | lane n (0 to 17): output code [4:0], trained code [12:8] |
| 0x40 + n | RW | lane n deskew override code [4:0] (reset 16) |
| 0x60 | RO | PRBS errors of the lane chosen in 0x0B over its 32 check words, saturating at 65535 |
| 0x80 + n | RO | lane n `rx_slip` |

PRBS is checked by one checker that scans the lanes, with a pass flag for every lane (0x08, 0x09) and one full error counter for the lane chosen in 0x0B. A word checked out of lock counts as 16 errors.

## Logic size and the flow

The flow takes `slice_top`: `slice_logic` and each lane's RX and TX gearboxes, at their own clocks (`benches/flow/README.md`). Its synthesis in the flow gives 10,944 cells, 1,703 of them buffers that ABC adds for fanout and the floorplan takes out again, against the plan's target of under 10,000 (`signoff sim signoff/saulane.toml flow`, run folder `build/signoff/saulane.sim.flow/spec/flow/typical`). The target is missed (`logic_cells` in the pending list). Each lane's `deskew_decoder` (52 cells) sits in the lane beside its deskew line and is not counted. The parts below come from a synthesis with the flow's own scripts that keeps the module boundaries (`build/run/count-top-hier2`), so they add up to 11,813.

| part | cells | plan's target |
|---|---|---|
| `rx_gearbox`, 18 | 2,880 | small, per lane |
| `tx_gearbox`, 18 | 684 | small, per lane |
| `slice_logic` itself: input register, visited word, lane mux, code overrides | 1,708 | 288 flops for the input register |
| `track_loop`: Track and the lanes' code registers | 1,415 | under 1,000 |
| `eye_trainer` with its `prbs_check` | 859 + 589 | under 1,500 for the trainer |
| `word_align` | 867 | under 1,000 |
| `regs` | 758 | under 1,000 |
| `tx_launch` with 4 `prbs_gen` | 580 + 463 | under 2,500 for PRBS in all |
| `zcal_fsm` | 451 | under 400 |
| `idle_ctrl`, `train_seq` | 343, 216 | |

The same run took the layout to 0 route violations, +0.154 ns setup and +0.087 ns hold slack at slow and +1.162 ns setup and +0.035 ns hold slack at fast, with a 5% derate, in 20 min 48 s on two threads with the load average near 11 on 8 cores (other engineers' simulations):

| stage | wall time |
|---|---|
| synthesis | 49 s |
| floorplan | 18 s |
| placement | 106 s |
| clock tree and repair | 44 s |
| global routing | 52 s |
| detailed routing, 5 passes | 14 min 22 s |
| fill, extraction, timing | 100 s |

## Timing of the runs

The lane is the longest bench. Each lane run is one ngspice thread simulating 100 ns (200 bits) with about 1,600 transistors, `xtrtol=5`, a 7 ps maximum step and KLU; the words compared start at 30 ns, after the logic's reset (released at 4 ns) and the pipeline have settled. Its sampler-clock and data edges lie within 1.31 ps (sdata), 1.55 ps (sckp) and 1.32 ps (sckn) of a reference with a 2 ps maximum step and default tolerances, over 30 to 40 ns at typical (the reference deck of `make lane-steps`, run by hand in `build/run/lanecpu-step7` and `build/run/lanecpu-ref`). With a 10 ps maximum step the `sckp` edges were 3.04 ps off.

| lane deck at typical, hand run on a loaded machine | CPU s | simulated ns | CPU s a simulated bit | Newton iterations | rejected steps |
|---|---|---|---|---|---|
| first deck (`build/run/lane-old-typical`) | 3,090 | 140 | 11.0 | 141,985 | 9,305 |
| 10 ps step, 100 ns (`build/run/lanecpu-full-typical`) | 1,322 | 100 | 6.61 | 62,387 | 1,882 |
| 10 ps step (`build/run/lanecpu-base`) | 522 | 40 | 6.52 | 24,572 | 658 |
| 7 ps step, this deck (`build/run/lanecpu-step7`) | 654 | 40 | 8.17 | 26,599 | 75 |

`cpu_seconds` and `cpu_per_bit_s` count the lane deck alone; `calibrate_cpu_seconds` and `char_cpu_seconds` print the replica calibration (about 70 s) and the characterisation (about 350 to 480 s) that come before it. The aim of 4 CPU s a simulated bit is not met (`lane_cpu` in the pending list): each Newton iteration costs about 21 ms for the PSP transistors, a time point takes about 3.8 iterations, and the edges need steps of 7 ps or less.

CI (`.ci/run`) takes about 50 to 65 minutes on 8 cores (3,817 s for CI of 09315fd), against the 30 minutes aimed at. The three lane corners set it: each is one thread of about 1,900 to 2,200 CPU s (about 75 s of calibration, 400 to 480 s of characterisation and 1,400 to 1,640 s for the 100 ns deck, 7.0 to 8.2 CPU s a simulated bit, in CI of 09315fd), and the configuration's other benches add about 14,000 CPU s (the match bench's 13 runs, the drift bench's 18 points, the zcal and sampler mismatch samples, the model bench at three corners and the power bench).

## Open items

Every unmet row and every part not built yet is listed in `signoff/pending`, with its reason. CI prints that file.

## Documents

| file | contents |
|---|---|
| `doc/model.rst` | the C++ model's equations, inputs and commands |
| `doc/design_review.rst` | faults found in the plan and the first lane, their fixes and the runs that cover them |
| `doc/datasheet.rst` | the slice for the user who integrates it: ports, registers, modes, training, every row with its figure and run, timing budget, energy |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `doc/channel_loss.png` | channel insertion loss and crosstalk, made by `tools/plot_channel.py` from `make channel` |
| `doc/lane_eye.png` | RX-pad eye of the first lane at typical, made by `tools/plot_eye.py` from `make lane` |
| `doc/model_margins.png` | each data lane's model margins at typical, slow and fast, made by `tools/plot_margins.py` from `make plot-margins` (the model on the committed tables in `tests/cases/model`, runs in `build/run/model-margins-CORNER`) |
| `meas/README.md` | the `lanemeas` measurement tool |
| `benches/lane/README.md`, `benches/match/README.md` | the lane and match benches |
