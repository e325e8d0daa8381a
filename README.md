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

Figures from the schematic with estimated wire loads (`wire_scale = 1`). The lane figures come from `benches/lane/run_lane` at the typical corner; PRBS7 with two neighbours switching on their own seeds.

RESULTS_TABLE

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

TIMING_TABLE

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
