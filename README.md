# saulane

saulane is one slice of a die-to-die PHY for chiplets on an organic package, on IHP SG13G2 1.2 V CMOS. A slice carries 16 single-ended data lanes, a Valid lane and a Track lane at 2 Gb/s NRZ, and a differential forwarded clock at 1 GHz. Clocking is half rate: the even sampler fires on the rising edge of the CKP leg and the odd sampler on the rising edge of the CKN leg. The TX launches the clock 0.5 UI (250 ps) after the data, and the clock and data paths are built from the same cells so that they match at the sampler and move together with supply and temperature. There is no equaliser. Deskew codes centre each lane, and the Track lane is meant to keep them centred.

This release holds one data lane and the forwarded-clock path as first-cut transistors, the lane's gearboxes and PRBS generator in SystemVerilog, the package channel model, and the measurement code. The training logic, the C++ model, the impedance calibration and the drawn cells are not built yet (see [Open items](#open-items)).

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

Every figure is from the schematic with estimated wire loads (`wire_scale = 1`), or from the channel model. The lane runs carry PRBS7 through pads and channel with both neighbours switching on their own seeds.

| figure | typical | slow | fast | specification | source and run |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 in 160 | 0 in 160 | 0 in 160 | 0 errors, at least 127 bits, on extracted samplers | schematic samplers, `make lane CORNER=...` |
| RX-pad eye height at the best instant | 374 mV | 465 mV | 298 mV | at least 250 mV at slow | schematic, `make lane` |
| RX-pad eye width at mid-rail | 0.92 UI | 0.88 UI | 0.93 UI | at least 0.7 UI at slow | schematic, `make lane` |
| deserialiser least setup, hold | 371 ps, 158 ps | 329 ps, 241 ps | 409 ps, 154 ps | none | schematic, `make lane` |
| channel insertion loss at 1 GHz | 4.98 dB | same | same | 4.5 to 5.5 dB | channel model, `make channel` |
| pad capacitance at VDD/2 | 125.0 fF | 127.8 fF | 122.3 fF | 125 fF | schematic, `benches/blocks/pad_cap.sp` |
| largest deskew step | 9.2 ps | 11.9 ps | 6.9 ps | at most 15 ps | schematic, `make deskew` |
| deskew range, code 0 to 31 | 239 ps | 312 ps | 178 ps | at least 150 ps | schematic, `make deskew` |
| TX launch error, worst edge | 13.3 ps | 21.6 ps | 10.5 ps | at most 50 ps | schematic, `make match` |
| clock against data path, RX pads to sampler | 2.7 ps | 0.3 ps | 14.7 ps | at most 50 ps | schematic, `make match` |
| clock against data path, worst of 10 mismatch samples | 12.1 ps | not run | not run | at most 50 ps | schematic, `signoff sim signoff/saulane.toml match --samples 10` |
| CKP against CKN leg skew | 1.9 ps | 2.6 ps | 1.4 ps | 12 ps planned | schematic, `make match` |
| sampler offset, no mismatch | 3.5 mV | 4.8 mV | 8.1 mV | 25 mV, mean plus 3 sigma | schematic, `make sampler` |
| sampler offset, mean plus 3 sigma of 20 mismatch samples | 29.1 mV (missed) | not run | not run | at most 25 mV | schematic, `signoff sim signoff/saulane.toml sampler --samples 20` |
| driver impedance at the hand-set codes (pull-up, pull-down) | 29.7, 30.2 ohm | 29.8, 30.1 ohm | 29.8, 29.9 ohm | 27 to 33 ohm after calibration | schematic, `benches/blocks/tx_driver_z.sp` |
| energy per bit | 8.44 pJ | 6.48 pJ | 11.39 pJ | at most 20 pJ at typical | schematic, `make power` |
| idle over active power | 8.1% | 7.7% | 8.2% | at most 20% at typical | schematic, `make power` |
| clock-to-data drift at code 16 | 7.5 ps | 34.7 ps | 13.2 ps | at most 50 ps (stretch 25 ps) | schematic, `make drift` |

The PRBS runs compare 160 bits at each corner. A run this short proves no low error rate. The mismatch runs (20 sampler samples, 10 match samples) are made by `signoff run` and are not in this table. The impedance codes are set by hand at each corner to the codes that give 30 ohm (pull-up and pull-down 16 and 14 at typical, 24 and 22 at slow, 9 and 9 at fast), and the deskew code is 16, until the calibration and training logic find them on the model.

## Using it

You need ngspice 45 with the SG13G2 kit in `$PDK_ROOT`, Icarus Verilog 13, CMake and a C++17 compiler, and `signoff`, the project's sign-off tool. Only a run of `signoff run signoff/saulane.toml` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Set up and run the tests:

```
make all test
```

Run the lane at one corner (typical, slow or fast):

```
make lane CORNER=typical
```

The run folder is `build/run/lane-CORNER`. Other benches run the same way (`make channel`, or `benches/run_deck DECK` with `CORNER` set). `make signoff` runs every bench at every corner. CI runs `.ci/run`, which installs the packages, builds from source, runs `make test` and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Timing of the runs

The lane is the longest bench. Each lane run is one ngspice thread simulating 140 ns (280 bits) with about 1,800 transistors; the words compared start at 56 ns, after the logic's reset and the pipeline have settled.

| lane run | wall time | per simulated bit | per compared bit |
|---|---|---|---|
| typical | 2,448 s | 8.7 s | 15.3 s |
| slow | 2,109 s | 7.5 s | 13.2 s |
| fast | 3,018 s | 10.8 s | 18.9 s |

These runs shared the machine's 8 cores with up to seven other single-threaded runs. The same runs inside `.ci/run` took 2,364 CPU seconds at typical and 2,008 at slow, which is 8.4 and 7.2 CPU seconds per simulated bit. The whole of `.ci/run` (build, tests and `signoff run` with every bench, corner and mismatch sample) took 2,878 s (48 minutes) on 8 cores, ending `SIGNOFF OPEN` with 13 of the 30 rows met and every other row on the pending list. That misses the aim of 30 minutes, and the lane's three corners set it.

## Open items

Every unmet row and every part not built yet is listed in `signoff/pending`, with its reason. CI prints that file.

## Documents

| file | contents |
|---|---|
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `doc/channel_loss.png` | channel insertion loss and crosstalk, made by `tools/plot_channel.py` from `make channel` |
| `doc/lane_eye.png` | RX-pad eye at typical, made by `tools/plot_eye.py` from `make lane` |
| `meas/README.md` | the `lanemeas` measurement tool |
