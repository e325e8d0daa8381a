# saulane

saulane is one slice of a die-to-die PHY for chiplets on an organic package, on IHP SG13G2 1.2 V CMOS. A slice carries 16 single-ended data lanes, a Valid lane and a Track lane at 2 Gb/s NRZ, and a differential forwarded clock at 1 GHz. Clocking is half rate: the even sampler fires on the rising edge of the CKP leg and the odd sampler on the rising edge of the CKN leg. The TX launches the clock 0.5 UI (250 ps) after the data, and the clock and data paths are built from the same cells so that they match at the sampler and move together with supply and temperature. There is no equaliser. The slice trains itself: the logic calibrates the driver impedance against an off-chip 300 ohm resistor, centres every lane's deskew code on its own edges, and the Track lane keeps the codes centred.

This release holds one data lane and the whole RX clock distribution (both legs' spine drivers and all 36 clock leaves) as transistors, the impedance calibration replica, the training logic in SystemVerilog, the bit-by-bit C++ model of the whole slice around the Verilated logic, the package channel model and the measurement code. Idle and wake are in the logic and the model. The sampler, the SR latch and the delay inverter are drawn, checked in their own configurations and simulated extracted in every bench of the slice (see [Drawn cells](#drawn-cells)), and `doc/datasheet.rst` is the guide for the user who integrates the slice.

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
 @125 MHz                                              ^ rx_divider (reset)      ^ ckp/ckn             <-- data_taper
                                                                                 |                     <-- deskew_stage x4
                                                          18 lanes' leaves       |                     <-- rx_frontend
 rxckp/rxckn pads --> clock_receiver --> clock_buffer --> spine --> delay_inverter per lane and leg     <-- rx_termination 50R
                      (50R a leg to a   (RC replica,    (TopMetal1,
                       centre tap on     NAND2 gate,     centre-tapped,
                       9.6 pF)           spine driver)   CKP and CKN 10 um apart)
```

## Clock distribution

The clock receiver terminates each clock pad as a data pad is terminated, with 50 ohm of rsil to a centre tap. Two 40 kohm rppd legs hold the tap at mid-rail and 9.6 pF of MIM holds it to AC ground, so the pair sees 100 ohm differential and each leg sees 50 ohm, as a data pad does. Each leg then runs through a front end like the data lanes' and a replica of the deskew line at code 16, then a four-stage spine driver (fanout about 2.5 a stage) that drives the leg's spine from its centre. The spine is assumed in TopMetal1, 2 um wide and 990 um long across the 18 lanes at a 55 um pitch, and each lane takes its clock from its own leaf, a `delay_inverter` cell, which drives that lane's sampler, divider and deserialiser clock pins (about 36 fF). Four stages rather than three keep the leg's polarity. Every data path carries a stage-for-stage copy of the spine driver (`data_taper`) and its own `delay_inverter` behind the deskew line, so the two paths have the same gates.

The first stage of each spine driver is the RX clock gate, a NAND2 on the gate's enable, and the data path's copy carries the same NAND2 with its enable tied on. While the enable is low both spines, and so every lane's clock pins, are held low. The enable comes from `clock_gate_sync`, which takes the slice logic's request (`request` of `rx_clock_slice`, `rx_clock_request` of the logic) through two flops clocked on the CKP front end's rise and a short delay, and opens the gate in the CKP leg's low half at the gate, one to two clock periods after the request rises. A falling request closes it about 145 ps later. The logic holds every lane's divider reset (`rx_back_reset`) for four TX word clocks after its own reset and raises the request four word clocks after releasing it, so every lane's words change at one phase of the word clock whether or not the other die's clock is running. The synchroniser's tap loads the CKP front end, an equal dummy loads the CKN front end, and the data path carries the same copy behind its front end. The CKP and CKN spines run 10 um apart, and the spine model couples each 55 um section of one to the other with 0.86 fF, an upper estimate from the kit's side-wall extraction rule. The data path's copy has no such coupling, so it adds about 2 ps to the clock path alone at typical (schematic with the extracted drawn cells, `build/run/clockgate-after-match` against `clockgate-before-match`). The benches that time the clock hold both spine drivers and all 36 leaves, with the simulated lane at the spine's far end and the other lanes' clock pins as `clock_load` cells (`benches/clock/README.md`).

## Results

Every figure is from the schematic with estimated wire loads (`wire_scale = 1`), from the extracted layout, from the channel model, or from the C++ model, as the source column says. A figure from the schematic and extracted layout comes from a bench that simulates the extracted sampler, SR latch and delay inverter (capacitance only, see Drawn cells) and the schematics of every other cell. Rows marked CI come from `.ci/run` (`signoff run signoff/saulane.toml`) on a clean clone of this release; the others name their hand run. The lane runs carry PRBS7 through pads and channel with both neighbours switching on their own seeds, with the codes that the logic found on the model at the same corner.

<!-- results table: begin (written by tools/results_tables.py from one signoff run and doc/results_extra.toml) -->

Generated by `tools/results_tables.py` (`make tables`) from `doc/results_values.csv`, the values of CI of 078ac86, and `doc/results_extra.toml`. Every figure is of CI of 078ac86 unless its row names another run.

| figure | typical | slow | fast | specification | source and run |
|---|---|---|---|---|---|
| detailed-route violations of the logic in the stock flow (`route_violations`) | 0 violations | not in the row | not in the row | 0 violations at typical | flow, CI of 078ac86 |
| setup slack slow (`setup_slack_slow`) | 0.192 ns | not in the row | not in the row | at least 0 ns at typical | flow, CI of 078ac86 |
| hold slack slow (`hold_slack_slow`) | 0.102 ns | not in the row | not in the row | at least 0 ns at typical | flow, CI of 078ac86 |
| setup slack fast (`setup_slack_fast`) | 1.182 ns | not in the row | not in the row | at least 0 ns at typical | flow, CI of 078ac86 |
| hold slack fast (`hold_slack_fast`) | 0.064 ns | not in the row | not in the row | at least 0 ns at typical | flow, CI of 078ac86 |
| early and late derate applied in the flow's timing (`flow_derate`) | 5.0% | not in the row | not in the row | at least 5% at typical | flow, CI of 078ac86 |
| PRBS7 errors at 2 Gb/s, whole lane on transistors, typical corner (`prbs_typical`) | 0 errors | not in the row | not in the row | 0 errors at typical | schematic and extracted layout, CI of 078ac86 |
| PRBS7 errors at 2 Gb/s, whole lane on transistors with the extracted samplers (`prbs`) | 0 errors | 0 errors | 0 errors | 0 errors | schematic and extracted layout, CI of 078ac86 |
| bits compared with those sent in the lane run (`prbs_bits`) | 128 bits | 128 bits | 128 bits | at least 127 bits | schematic and extracted layout, CI of 078ac86 |
| RX-pad eye height at the best instant, neighbours switching (`eye_height`) | 378.2 mV | 471.4 mV | 294.1 mV | at least 250 mV at slow | schematic and extracted layout, CI of 078ac86 |
| RX-pad eye width at mid-rail, neighbours switching (`eye_width`) | 0.891 UI | 0.848 UI | 0.904 UI | at least 0.7 UI at slow | schematic and extracted layout, CI of 078ac86 |
| model against transistors, RX-pad eye height, same bits and corner (`model_height_agreement`) | 7.4% | 6.2% | 8.1% | at most 20% | model and schematic and extracted layout, CI of 078ac86 |
| model against transistors, RX-pad eye width, same bits and corner (`model_width_agreement`) | 3.7% | 7.3% | 3.6% | at most 20% | model and schematic and extracted layout, CI of 078ac86 |
| data lane with terminations, plus clock, Valid and Track paths shared over 16 lanes (`energy`) | 8.44 pJ/bit | 6.25 pJ/bit (before the full-size replica) | not in the row | at most 20 pJ/bit at typical | typical: schematic and extracted layout, CI of 078ac86; slow: schematic, `make power` on an earlier release (`build/run/txbench-power-slow`) |
| slice idle power over active power (`idle_power`) | 6.0% | 6.3% (before the full-size replica) | not in the row | at most 20% at typical | typical: schematic and extracted layout, CI of 078ac86; slow: schematic, `make power` on an earlier release (`build/run/txbench-power-slow`) |
| clock-to-data delay at the sampler, span over 1.14 to 1.26 V and -40 to 125 C at fixed codes; deskew code 16, a repeating 11001100 word, both neighbours quiet; the span under PRBS traffic with both neighbours switching has not been run (`drift`) | 8.2 ps | 5.9 ps | 12.0 ps | at most 50 ps | schematic and extracted layout, CI of 078ac86 |
| clock-to-data delay span at fixed codes, stretch goal; deskew code 16, a repeating 11001100 word, both neighbours quiet; not run under PRBS traffic with both neighbours switching (`drift_stretch`) | 8.2 ps | 5.9 ps | 12.0 ps | at most 25 ps (stretch) | schematic and extracted layout, CI of 078ac86 |
| model margin before the sampling point, Track running, 100 C ramp and 5% supply step (`margin_early`) | 0.390 UI | 0.393 UI | 0.423 UI | at least 0.15 UI | model, CI of 078ac86 |
| model margin after the sampling point, Track running, 100 C ramp and 5% supply step (`margin_late`) | 0.464 UI | 0.447 UI | 0.443 UI | at least 0.15 UI | model, CI of 078ac86 |
| idle exit to error-free data, stretch goal (`wake`) | 11 word clocks | 11 word clocks | 11 word clocks | at most 8 word clocks (stretch) | model, CI of 078ac86 |
| bit errors after an idle through 50 C and 5% | 0 errors | 0 errors | 0 errors | no row | model, CI of 078ac86 |
| deskew codes moved across that idle | 0 codes | 0 codes | 0 codes | no row | model, CI of 078ac86 |
| clock path against data path, RX pads to sampler, deskew at mid code, magnitude (`path_match`) | 5.9 to 29.9 ps over 10 mismatch samples | 17.6 ps without mismatch | 6.0 ps without mismatch | at most 50 ps, 10 mismatch samples at typical | schematic and extracted layout, CI of 078ac86 |
| CKP against CKN leg skew, no mismatch | 2.2 ps | 4.3 ps | 1.8 ps | 12 ps planned | schematic and extracted layout, CI of 078ac86 |
| TX pads, clock edge against 250 ps after the data edge, magnitude (`launch_offset`) | 17.2 ps | 28.6 ps | 13.0 ps | at most 50 ps | schematic and extracted layout, CI of 078ac86 |
| mean launch error in the training launch | 2.9 ps | 6.5 ps | 3.1 ps | model input | schematic and extracted layout, CI of 078ac86 |
| mean launch error in the mission launch | -2.0 ps | -4.1 ps | -0.3 ps | model input | schematic and extracted layout, CI of 078ac86 |
| self-checking logic bench around the model (`logic_failures`) | 0 failures | not in the row | not in the row | 0 failures at typical | logic, CI of 078ac86 |
| listed misses of the logic bench | 1 listed miss | not run | not run | each named in `tests/cases/logic/misses.txt` | logic, CI of 078ac86 |
| cases run: training, dead lane, failed calibration, idle and wake, Track drift, PRBS errors, registers (`logic_cases`) | 19 cases | not in the row | not in the row | at least 7 cases at typical | logic, CI of 078ac86 |
| output bits unknown after reset, Icarus (`reset_unknown`) | 0 bits | not in the row | not in the row | 0 bits at typical | logic, CI of 078ac86 |
| output bits checked after reset, Icarus (`reset_checked`) | 766 bits | not in the row | not in the row | at least 1 bit at typical | logic, CI of 078ac86 |
| driver pull-up impedance at the code found by calibration (`pullup_impedance`) | 29.2 to 31.0 ohm over 10 mismatch samples | 29.5 to 31.0 ohm over 10 mismatch samples | 29.5 to 31.3 ohm over 10 mismatch samples | 27 to 33 ohm, 10 mismatch samples at typical | typical: schematic, CI of 078ac86; slow: schematic, hand run of the zcal bench on an earlier release; fast: schematic, `signoff sim` of the zcal bench at fast with Gear steps, on a configuration that the release does not hold |
| driver pull-down impedance at the code found by calibration (`pulldown_impedance`) | 29.0 to 30.9 ohm over 10 mismatch samples | 29.2 to 30.8 ohm over 10 mismatch samples | 29.3 to 31.5 ohm over 10 mismatch samples | 27 to 33 ohm, 10 mismatch samples at typical | typical: schematic, CI of 078ac86; slow: schematic, hand run of the zcal bench on an earlier release; fast: schematic, `signoff sim` of the zcal bench at fast with Gear steps, on a configuration that the release does not hold |
| largest delay step between adjacent deskew codes (`deskew_step`) | 9.7 ps | 12.5 ps | 7.4 ps | at most 15 ps | schematic and extracted layout, CI of 078ac86 |
| delay from code 0 to code 31 (`deskew_range`) | 286.0 ps | 370.2 ps | 215.0 ps | at least 150 ps | schematic and extracted layout, CI of 078ac86 |
| deskew step under PRBS7, trained code to the next and back (15 at slow on the release before the clock distribution, 23 at typical, 25 at fast) | 0 errors in 224 bits | 0 errors in 224 bits | 0 errors in 224 bits | no errors (plan) | schematic, `make lane-step` by hand (`build/run/lanevar-step-CORNER`), outside CI |
| StrongARM input-referred offset (`sampler_offset`) | -10.9 and +18.0 mV, mean and 3 sigma of 20 samples | not in the row | not in the row | within 25 mV, mean and 3 sigma of 20 samples at typical | schematic and extracted layout, CI of 078ac86 |
| sampler offset without mismatch | 5.8 mV | 4.5 mV | 8.5 mV | no row | schematic, `signoff sim signoff/saulane.toml sampler --samples 0` (`build/signoff/records-sampler`) |
| insertion loss of the 25 mm line at 1 GHz, 50 ohm ports, pads excluded (`channel_loss`) | 4.98 dB | not in the row | not in the row | 4.5 to 5.5 dB at typical | channel model, CI of 078ac86 |
| word bits that differ between two lanes' back ends started in opposite divider states, worse of the reset released with the clock parked and of resets 50 ps apart under a running clock with the clock gate closed until after them (`back_start_bits`) | 0 bits | 0 bits | 0 bits | own row, 0 bits | schematic and extracted layout, CI of 078ac86 |
| fall minus rise delay, launch to sampler input through the channel, worst of codes 0, 7, 16, 23 and 31, magnitude (`rise_fall_split`) | 2.1 ps | 3.2 ps | 2.0 ps | own row, at most 15 ps | schematic and extracted layout, CI of 078ac86 |
| front-end trip point against the termination mid-rail, input-referred; the timing budget's 30 mV term (`frontend_offset`) | -3.6 and +7.0 mV, mean and 3 sigma of 10 samples | not in the row | not in the row | own row, within 30 mV, mean and 3 sigma of 10 samples at typical | schematic, CI of 078ac86 |
| front-end trip-point sigma, 16 instances in one deck | 2.8 mV | 2.7 mV | 3.0 mV | model input | schematic, CI of 078ac86 |
| pad crossing of the termination mid-rail to the front end's output at mid-supply into the first deskew stage, slower of the rising and falling means over one PRBS7 period through the channel (`frontend_delay`) | 97.1 ps | 119.8 ps | 79.3 ps | own row, at most 125 ps | schematic, CI of 078ac86 |
| front end's falling against rising mean delay on the same PRBS7 period, magnitude (`frontend_split`) | 2.4 ps | 0.5 ps | 4.0 ps | own row, at most 7.5 ps | schematic, CI of 078ac86 |
| slope of the front end's delay against the pad's level 250 ps before its crossing, least squares over each edge direction of the PRBS7 period, worse direction (`frontend_level`) | 0.139 ps/mV | 0.128 ps/mV | 0.143 ps/mV | own row, at most 0.15 ps/mV | schematic, CI of 078ac86 |
| each clock leg's front-end rising edges from one word (8 ns) after a restart from a park of both legs low, against the steady state, worst (`clock_wake_edges`) | 1.2 ps | 1.2 ps | 1.2 ps | own row, at most 2 ps | schematic, CI of 078ac86 |
| highest low level of the near and far clock leaves in % of the supply, both legs, over the corner and 1.14, 1.2 and 1.26 V at -40 and 125 C (`clock_leaf_low`) | -2.1% | -2.3% | -2.0% | own row, at most 10% | schematic and extracted layout, CI of 078ac86 |
| lowest high level of the near and far clock leaves in % of the supply, both legs, over the same points (`clock_leaf_high`) | 102.9% | 103.2% | 102.5% | own row, at least 90% | schematic and extracted layout, CI of 078ac86 |
| CKP against CKN insertion delay, RX pads to the far leaves, magnitude (`clock_leg_skew`) | 0.0 ps | 0.0 ps | 0.0 ps | own row, at most 12.5 ps | schematic and extracted layout, CI of 078ac86 |
| move of the near-to-far leaf spread over the corner and 1.14, 1.2 and 1.26 V at -40 and 125 C, worse leg (`clock_spread_move`) | 0.2 ps | 0.2 ps | 0.2 ps | own row, at most 3 ps | schematic and extracted layout, CI of 078ac86 |
| spine wire delay from the driver tap to either end, worst point (`spine_rc`) | 0.6 ps | 0.5 ps | 0.6 ps | own row, at most 2 ps | schematic and extracted layout, CI of 078ac86 |
| load cell against a lane's clock pins, charge of each edge of each leg, worst (`clock_load_charge`) | -7.1% | -7.0% | -5.9% | own row, within 10% | schematic and extracted layout, CI of 078ac86 |
| largest delay step between adjacent deskew codes at slow transistors and passives, 1.14 V and -40 C (`deskew_step_cold`) | not in the row | 13.9 ps | not in the row | own row, at most 15 ps at slow | schematic and extracted layout, CI of 078ac86 |
| CKP rise to the next CKN rise at the samplers against 500 ps, mean over the bench's window, CKN late positive; the timing budget's spacing line (`ck_spacing`) | -41.4 and +9.3 ps, mean and 3 sigma of 10 samples | not in the row | not in the row | own row, within 12.5 ps, mean and 3 sigma of 10 samples at typical | schematic and extracted layout, CI of 078ac86 |
| Track lane's rising and falling edges against the sampler's decision points at the model's Track code | 8.0 and 9.8 ps early (code 21, step 10.0 ps) | 19.1 and 20.2 ps early (code 20, step 12.0 ps) | 10.6 and 22.6 ps early (code 21, step 7.7 ps) | within one deskew step | schematic, `make lane-track` by hand (`build/run/lanevar-track-CORNER`), outside CI |

<!-- results table: end -->

CI of 078ac86 (`.ci/run` on a clean clone with an empty HOME, 2,030 s on 8 cores) ended SIGNOFF OPEN: every row of the slice's configuration is met with the extracted sampler, SR latch and delay inverter in every bench, except ck_spacing, which is on the pending list, the six flow rows are met by the flow bench in that run, and the three planted faults are caught. The trained codes sit 6 to 9 codes above the mid code (24, 22 and 25 at typical, slow and fast, `deskew_centre`), because the sampler decides 33 to 49 ps after the clock crossing while path_match reads the crossing. The impedance rows' mismatch samples run at typical in CI; the slow column is from an earlier release's hand run and the fast column from `signoff sim` with 10 samples at fast, and the sampler offset's mismatch samples run at typical alone. The energy at slow is from an earlier release.

### Figures without a row

The front end's input capacitance and the clock termination's recovery are printed by the frontend_timing and clock_wake benches of CI and judged by no row.

| figure | typical | slow | fast | source and run |
|---|---|---|---|---|
| front end's input capacitance, charge over a 400 mV swing | 70.8 fF | 65.0 fF | 77.2 fF | schematic, CI of 078ac86 |
| clock termination's tap within 2 mV of its running level after a restart | 9.0 ns | 9.5 ns | 8.6 ns | schematic, CI of 078ac86 |

The wake takes one word more than before, because the TX now runs the clock for one quiet word before the token (see Training). The ck_spacing row misses under mismatch at typical and without it at slow, where the TX's select-clock buffers leave CKN early (`saulane:spec:ck_spacing` in the pending list). The drawn cells' own rows are under [Drawn cells](#drawn-cells).

## Corners not in the table

The specification's corners are typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). Each block's shortest bench was also run once by hand at ten crossed corners: sf and fs at both ends of supply and temperature, ss at -40 C and ff at 125 C at both ends of supply, and ss and ff with their passives at the opposite ends (`tools/corner_header` names them, ss_cold_low and ff_hot_high being ss at 1.14 V and ff at 1.26 V). Only the own row `deskew_step_cold` covers one of them, the deskew line at ss_cold_low, and the whole lane was not run there. The runs at ss_cold_low and ff_hot_high are of this release (`build/run/xc2-BENCH-CORNER`), and the folders below hold the other eight.

| block and bench | crossed-corner result (schematic) |
|---|---|
| deskew line, `deskew_line.sp` | largest step 7.2 ps (ff_hot_high) to 13.9 ps (ss_cold_low), range 207 ps (ff_hot_high) to 411 ps (ss_cold_low), with this release's graded units (`build/run/g29-deskew-CORNER`) |
| data path split, `rise_fall.sp` | fall minus rise, worst of codes 0, 7, 16, 23 and 31: 24.4 ps (sf_cold), 28.0 ps (sf_hot), 23.2 ps (fs_cold), 13.5 ps (fs_hot), 4.0 ps (ss_cold), 9.2 ps (ss_cold_low), 15.4 ps (ff_hot), 19.3 ps (ff_hot_high), 3.4 ps (ss_bcs) and 1.6 ps (ff_wcs), with this release's front end (`build/run/xc-rise_fall-CORNER`, `frontend_split_skew`) |
| front end, `frontend_offset.sp`, `frontend_timing.sp` | trip point against mid-rail without mismatch from -20.4 mV (fs_cold) to +32.8 mV (sf_hot), and -3.2 mV (ss_cold_low) to +19.1 mV (ff_hot_high) at the ss and ff corners; the front end's own split from -21.7 ps (sf_hot) to +23.4 ps (fs_cold), and 12.1 ps at ff_hot_high; delay up to 152.0 ps and level slope up to 0.294 ps/mV, both at ss_cold_low (`build/run/xc-frontend_offset-CORNER`, `xc-frontend_timing-CORNER`) |
| clock receiver wake, `clock_wake.sp` | tap within 2 mV of its running level 8.3 to 9.6 ns after the restart, first word's edges moved by up to 376 ps (ff_hot, ff_hot_high and ss_bcs), every edge from one word after the restart within 1.73 ps of steady state (ss_cold_low) (`build/run/xc-clock_wake-CORNER`) |
| sampler and back end, `sampler_offset.sp`, `rx_back.sp` | offset without mismatch 1.25 to 8.8 mV (ff_wcs), 0 errors, least setup 321 ps and least hold 114 ps at the eight corners (`build/run/int5-crossed`); at ss_cold_low the back end's clock phase sweep errs at +200 ps (24 errors, an error-free window of 300 ps against 400 ps at ff_hot_high) and the least setup is 198.7 ps |
| calibration, `run_zcal` | pull-up 29.8 to 31.1 ohm, pull-down 29.8 to 31.5 ohm without mismatch, with this release's cells (`build/run/zcal-CORNER`) |
| clock distribution, `clock.sp`, `clock_pins.sp`, `rx_back_start.sp` | on the release before the clock gate and this front end at eight corners (`make clock-crossed`, `build/run/BENCH-CORNER`): highest leaf low -2.1% and lowest leaf high 103.0% of the supply, leg skew at most 0.03 ps, spread move at most 0.26 ps, spine wire delay at most 0.60 ps, load cell charge -1.3 to +3.7%, 0 word bits apart. At ss_cold_low and ff_hot_high on this release: leaf low -2.3%, leaf high 103.2%, leg skew at most 0.005 ps, spread move at most 0.25 ps, spine wire delay at most 0.57 ps, charge -7.3 and -6.5%, 0 word bits apart at ff_hot_high; at ss_cold_low, where the bench's fixed opening before the clock gate synchroniser fell outside the CKP leg's low half, back_start reads 0 bits apart with the synchroniser, which opens the gate 120 ps after the CKP fall there (hand run, schematic, `build/run/gate-bs-ss_cold_low`) |
| driver, `tx_driver_z.sp` | 30 ohm at codes 11 to 21 (pull-up 21 at ss_cold_low), at least 5 codes spare at each end |
| TX blocks, `tx_slice.sp`, `tx_divider.sp`, `tx_clock_select.sp`, `pad_cap.sp` | 0 errors in 40 bits, launch 225 to 260 ps, select skew within 2.8 ps, pad 122 to 128 fF, with this release's driver (`build/run/int5-BLOCK-CORNER`) |
| forwarded clock at the TX pads, `tx_clock_spacing.sp` | CKP rise to the next CKN rise 472.5 ps at sf_hot to 495.7 ps at fs_cold (`saulane:spec:ck_spacing`), launch error of a single data edge at most 29.3 ps, with this release's cells (`build/run/tx_clock_spacing-CORNER`) |

The sf and fs shifts of the front end's trip point are the skew between its NMOS and PMOS, which the earlier front end's threshold replica loop took out. They set the data path's split at those corners, which goes past the 15 ps of the `rise_fall_split` row at sf_cold, sf_hot, fs_cold, ff_hot and ff_hot_high. At ss_cold_low the front end is at its slowest, past its own rows' 125 ps of delay and 0.15 ps/mV of level slope. A per-lane trim or a light loop on the new stage would take out the shifts, and neither is built (`frontend_split_skew`).

## Using it

You need ngspice 45 with the SG13G2 kit in `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's python in `$PYTHON_EXE`, Magic and Netgen, CMake and a C++17 compiler, and `signoff`, the project's sign-off tool. Only a run of `signoff run signoff/saulane.toml` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Install the packages (Debian), build and run the tests:

```
make setup
make all test
```

`make test` runs every short test without a bench, among them the known-answer cases of the measure decks (`make test-layout` for the delay match, `make test-frontend` for the front end's timing and the clock receiver's wake) and the figure picks of the match and back_start decks on set values (`make test-bench-figures`).

Run one bench at one corner (typical, slow or fast):

```
make lane CORNER=slow
```

The run folder is `build/run/lane-CORNER`. The lane bench first calibrates the driver on the transistor replica, characterises the blocks at that corner (`benches/model/characterise`), trains the slice on the model and writes the codes it found to `codes.txt`, and only then simulates the transistor lane with them. Other benches run the same way (`make model-bench`, `make zcal`, `make power`, `make match`, `make drift`, `make clock`, `make clock-pins`, `make back-start`, `make frontend-wake`, `make deskew`, `make sampler`, `make channel`, or `benches/run_deck DECK` with `CORNER` set). `make logic-bench` runs the logic's self-checking bench around the model. `make plots` remakes every committed plot from the run that `doc/results_values.csv` names, drawing the channel, eye, margin and training plots from the run folders that it left in `build/signoff/saulane/spec`, so it runs no bench and needs that CI run's folders on the machine (the layout plot comes from the built GDS). `make plots-hand` draws the eye, margin and training plots from hand runs on the extracted drawn cells instead: the lane at slow, about 40 CPU minutes, and the model bench at each corner, about 15 CPU minutes each. After a CI run, `make tables RUN_NAME="CI of NAME"` takes the run's `build/signoff/saulane/spec/values.csv` into `doc/results_values.csv`, with the figures that the benches printed into `doc/results_printed.csv`, and rewrites the results tables of this README and of the datasheet with the figures of other runs that `doc/results_extra.toml` lists (`tools/results_tables.py --help`). `make test-tables` checks that the committed tables equal what the kept values give, and `make tables` without a run name writes them again after an edit of `signoff/pending`, whose rows the datasheet's open items repeat. `make flow` takes the slice logic with its gearboxes through the stock OpenROAD flow, as CI does (`benches/flow/README.md`). Some runs stay outside CI because of their length: `make lane-prbs15` runs the lane on PRBS15 (`benches/lane/README.md`), `make lane-step` steps a lane's deskew code under data at slow, `make lane-track` runs the Track lane on transistors, and `make lane-wake` wakes the data lane under the token, the preamble and PRBS7 (`benches/lane_runs/README.md`). CI runs `.ci/run`, which runs `make setup`, builds from source, runs `make test` and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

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

The slice idles on Valid. After four words with Valid low, `tx_ready` falls and no user word is taken, the RX turns off the data and Track lanes' terminations and front ends (`rx_lanes_on` low) and keeps every code, and the TX parks both forwarded-clock legs low eight word clocks later, on a word boundary (`tx_clock_park`). Valid's front end and the clock receiver stay on. When `tx_valid` rises again the TX restarts the clock and first sends one clock word, with Valid and every data lane held low, because the first clock edges after a park move while the clock termination's tap recovers. It then sends one token word (Valid high, data 1010) and a four-word preamble (Valid low, data 1010), and raises `tx_ready`. The RX ignores Valid on the clock word, which it finds by counting the eight hold words from its own idle entry. A request earlier in the hold, before the clock has parked, goes straight to the token and preamble, and one on the last hold word goes through the clock word as well. Track stays frozen while the lanes are off. The TX half of the logic runs on its own word clock (`tx_clk`), because the RX word clock stops with the parked forwarded clock.

The wake has been run on transistors for one data lane (`make lane-wake`, `benches/lane_runs/README.md`). The lane bench's deck holds the data lane's termination and front end off until the word clock rise on which `idle_ctrl` would raise `rx_lanes_on`, while the TX sends the token and the preamble as 1010 and PRBS7 after them, and the words that the RX holds are compared with those sent. At typical (`build/run/lanevar-wake-typical`, schematic and extracted layout) the sampler input follows the pad 1.7 ns after the enable, the last preamble word is the first word held right, and every data bit after the preamble is right. At slow and fast on this release (schematic alone, with the clock gate synchroniser) the deck's enable crossed mid-rail 4.38 ns and 0.36 ns after that word clock rise, the last preamble word was again the first word held right, and every data bit after the preamble was right. The Valid lane, the clock park and the neighbours' idle are not in the runs.

| corner | enable to the first correct word | errors after the preamble | bits compared | run folder | source |
|---|---|---|---|---|---|
| typical | 23.8 ns (last preamble word) | 0 | 144 | `build/run/lanevar-wake-typical` | schematic with the extracted sampler, SR latch and delay inverter (`EXTRACTED=build/extracted`) |
| slow | 19.6 ns (last preamble word) | 0 | 144 | `build/run/lanevar-wake-slow` | schematic, this release |
| fast | 23.6 ns (last preamble word) | 0 | 144 | `build/run/lanevar-wake-fast` | schematic, this release |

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

## Power bench

The power bench (`make power`, `benches/power/run_power`) simulates one data lane with Valid, Track and the forwarded clock twice, once in mission mode and once in idle. Both decks take their enables from the slice logic. Before the decks, `benches/power/power_enables` runs `slice_logic` in Icarus over a loopback without skew, from reset through training into mission words with Valid high, and then holds `tx_valid` low until the forwarded clock is parked and the RX is idle, which takes 12 word clocks. It writes the levels it saw in each mode to `power_enables_active.spice` and `power_enables_idle.spice` in the run folder, and each deck includes its own file. The step fails when the logic does not reach mission within 20,000 word clocks or idle within 64, or when a level is unknown.

| logic signal | mission | idle | deck control |
|---|---|---|---|
| `tx_clock_park` | 0 | 1 | park pin of the forwarded clock TX |
| `tx_lanes_quiet` | 0 | 1 | data lane's words held low |
| `tx_lane_word[16]`, written as `tx_lane_word_valid` | 1 | 0 | Valid lane's words |
| `tx_train` | 0 | 0 | launch select of the data and Valid lanes |
| `rx_lanes_on` | 1 | 0 | terminations and front ends of the data and Track RX |

The Valid RX enable and the Track lane's launch select have no signal in the logic and stay fixed in the deck. The logic keeps sending 1010 on Track in idle, but the deck holds Track's words low by its own mode (`track_idle_power` in `signoff/pending`). `make test-power` runs the step on the logic as it is, where the levels must be those of the table, and on three planted faults (a TX that never parks, an unknown `rx_lanes_on` in idle and a file without `rx_lanes_on`) and a missing source, which must each fail.

With the enables from the logic, a hand run at typical (`build/run/power-logic`, schematic, load 7 to 9 on 8 cores) gave 8.884 pJ/bit and an idle power of 6.601% of active, against 8.88 pJ/bit and 6.6% in CI of d368f0b, when the deck set its own enables. The two decks took 848 s of wall time and 1,659 CPU s with the calibration and the logic, of which the logic step takes about 16 s.

## Logic size and the flow

The flow takes `slice_top`: `slice_logic` and each lane's RX and TX gearboxes, at their own clocks (`benches/flow/README.md`). Its synthesis in the flow gives 9,414 cells, 1,465 of them buffers that ABC adds for fanout and the floorplan takes out again, against the plan's target of under 10,000 (`make flow` by hand, run folder `build/run/flow-trim`). Each lane's `deskew_decoder` (52 cells) sits in the lane beside its deskew line and is not counted. The parts below come from a synthesis with the flow's own scripts that keeps the module boundaries (hand run, `build/run/count-trim5h`), so they add up to 10,443.

| part | cells | plan's target |
|---|---|---|
| `rx_gearbox`, 18 | 2,124 | small, per lane |
| `tx_gearbox`, 18 | 684 | small, per lane |
| `slice_logic` itself: input register, visited word, lane mux, code overrides | 1,595 | 288 flops for the input register |
| `track_loop`: Track and the lanes' code registers | 1,393 | under 1,000 |
| `eye_trainer` with its `prbs_check` | 850 + 589 | under 1,500 for the trainer |
| `word_align` | 795 | under 1,000 |
| `regs` | 758 | under 1,000 |
| `tx_launch` with its `prbs_gen` | 633 + 104 | under 2,500 for PRBS in all |
| `zcal_fsm` | 390 | under 400 |
| `idle_ctrl`, `train_seq` | 313, 215 | |

Each RX gearbox delays its byte stream by the slip in two four-way stages and takes the word from the last two delayed bytes, and one PRBS generator feeds the four TX streams through a three-word delay line. Note that ABC maps the flat design at once, so a change of a few flip-flops can move the count by a few hundred cells either way (`doc/design_notes.rst`). Count the cells in the flow's own synthesis after every change to the logic.

The flow took the layout to 0 route violations, +0.228 ns setup and +0.105 ns hold slack at slow and +1.187 ns setup and +0.053 ns hold slack at fast, with a 5% derate, in CI of 9a3853f on four threads in 691 s (stage times in [Timing of the runs](#timing-of-the-runs)). An earlier hand run with four threads (`build/run/flow-c4`, load average 3 to 9 on 8 cores) gave the same figures in 16 min 37 s:

| stage | wall time |
|---|---|
| synthesis | 45 s |
| floorplan | 18 s |
| placement | 77 s |
| clock tree and repair | 44 s |
| global and detailed routing, 5 passes, one antenna repair and a second route | 12 min 7 s |
| fill, extraction, timing | 86 s |

## Timing of the runs

CI (`.ci/run`) took 2,030 s (34 minutes) on 8 cores for CI of 078ac86, on a clean clone with an empty HOME, with no other simulation running on the machine (the load was not logged). That is within the 60 minutes that the release holds CI to and over the specification's aim of 30 minutes (`ci_time` in the pending list). Its `make test` failed on one stale open-items table of the datasheet, which the next commit regenerates, and every configuration's sign-off ran to its verdict. Machines differ in speed: CI of 2aeecbf took 4,516 s on a machine on which the zcal bench, whose cells and deck have not changed, took 1,441 CPU s against 496 CPU s in CI of 078ac86, and the previous landing's own CI took 3,858 s. Installing and building took about 2 minutes, and `make test` ran beside the sign-off. The slice's configuration took 1,892 s for its benches and 111 s for its three planted faults, which signoff runs after them, and the delay inverter, sampler and SR latch configurations ran beside it on two cores. signoff starts the runs in the order of the rows of `signoff/saulane.limits.toml` and then of the project's own rows. In CI of 078ac86 the flow and power runs ended 12 minutes from the start, the lane and model chains 20 minutes in, the match runs 27 minutes in and back_start 31 minutes in.

Every bench prints its own CPU as `bench_cpu_s`, the user and system time of its whole chain (calibration, characterisation, the model, every deck and the measures). The table gives them for CI of 078ac86 beside CI of 2aeecbf, with the budget that each bench is held to. The budgets add up to 18,390 core-seconds against the 20,000 allowed and were set on the speed of CI of 9a3853f's machine. In CI of 078ac86 every bench is within its budget, back_start closest at 706 against 750 CPU s, with its running-clock case now read at 15 ns like the others, because the synchroniser opens the gate one to two clock periods after the request. On the machine of CI of 2aeecbf every bench with a budget of 150 CPU s or more but the flow took 1.4 to 2.1 times its budget.

| bench | runs in CI | CPU s in CI of 078ac86 | CPU s in CI of 2aeecbf | budget, CPU s |
|---|---|---|---|---|
| lane | 3 corners | 2,614 (840 to 913 a corner) | 5,569 | 3,300 |
| match | 3 corners and 10 samples | 3,577 (258 to 291 a run, 27-bit window) | 7,766 | 4,000 |
| drift | 3 corners | 1,971 (649 to 672 a corner) | 4,124 | 2,400 |
| model | 3 corners | 932 (299 to 319 a corner) | 2,113 | 1,200 |
| power | typical | 801 | 1,673 | 1,100 |
| zcal | 10 samples | 496 (48 to 51 a run) | 1,441 | 700 |
| back_start | 3 corners | 706 (219 to 244 a corner, with the running-clock case) | 1,479 | 750 |
| sampler | 20 samples | 431 (21 to 22 a run) | 1,072 | 550 |
| clock | 3 corners | 410 | 979 | 500 |
| deskew | 3 corners and slow at 1.14 V and -40 C | 246 (58 to 66 a run) | 616 | 330 |
| clock_skew | 3 corners | 114 | 267 | 150 |
| rise_fall | 3 corners | 70 | 205 | 150 |
| clock_pins | 3 corners | 62 | 186 | 100 |
| clock_wake | 3 corners | 29 | 80 | 100 |
| frontend_timing | 3 corners | 34 | 97 | 100 |
| frontend | 10 samples | 11 | 29 | 50 |
| channel | typical | 0.4 | 0.9 | 10 |
| logic | once | 23 | 71 | 100 |
| flow, four threads | once | 1,203 | 2,688 | 2,800 |

The same decks cost about twice as much CPU in CI of cd81e22, which took 6,138 s on a busier machine: its lane decks took 1,492 to 1,743 CPU s for 100 ns, where this release's hand runs of the same deck at a load of 6 took 773 CPU s. Quote a CPU figure with the load and the machine it ran on. The cuts of this release against CI of cd81e22, with the comparisons made in hand runs and `signoff sim` on the schematics with the extracted sampler, SR latch and delay inverter, at a load of 4 to 7 on 8 cores (run folders in `doc/design_notes.rst`, Bench cost, and the benches' READMEs):

| bench | cut | figures |
|---|---|---|
| lane | characterisation at the corner's own supply and temperature (`characterise --corner-only`); the logic's reset released at 5.5 ns and the words read where the gearbox loads them, so the run stops at 88 ns in place of 100 ns | tables equal the full grid's rows at the corner, trained codes and the model's figures unchanged (`build/run/lanecut-final-CORNER` against `lanecut-base-typical` and `lanecut-charfull-slow`), 128 bits compared at every corner in CI of 9a3853f |
| match | words from PWL sources behind two kit mode flops, training 3 ns sooner, a 6 ps step | edges within 1.25 ps of a 2 ps-step run (the old 10 ps step was 3.4 ps off), path_match and launch_offset within 0.33 ps (`build/run/matchcut-*`) |
| drift | the point at 1.20 V and 125 C left out, where the delay falls with supply at every corner | the span unchanged at every corner (`build/run/driftcut-base-CORNER`, `driftcut-new-CORNER`) |
| sampler | a 4 mV ramp finds each trip, and short 0.5 mV ramps read it | the same offsets at 14 points (`build/run/midbench-sampler-ref-*`) |
| power, zcal, back_start | each deck stops just after its last measure | every printed figure unchanged |
| frontend | the pad ramps 80 mV either side of mid-rail at the same slope, in 20 ps steps | crossings within 1 ps of a 10 ps step (`build/run/midbench-frontend-ref*`) |
| clock_leg_skew | its own bench at the corner's point (`clock_skew`), so the planted fault reruns 37 CPU s a corner in place of the clock bench's seven points | the same skew as the clock bench's corner point (`build/run/clockcut-skew-CORNER`) |

The lane deck is one ngspice thread with about 1,660 transistors, `xtrtol=5`, a 7 ps maximum step and KLU. Its sampler-clock and data edges lie within 1.31 ps (sdata), 1.55 ps (sckp) and 1.32 ps (sckn) of a reference with a 2 ps maximum step and default tolerances, over 30 to 40 ns at typical (the reference deck of `make lane-steps`, run by hand in `build/run/lanecpu-step7` and `build/run/lanecpu-ref`). With a 10 ps maximum step the `sckp` edges were 3.04 ps off. In CI of 078ac86 it cost 3.90, 3.78 and 4.19 CPU s a simulated bit at typical, slow and fast, against the aim of 4 (`lane_cpu` in the pending list): each Newton iteration costs about 21 ms for the PSP transistors, a time point takes about 3.8 iterations, and the edges need steps of 7 ps or less. `benches/lane/README.md` gives the run's timeline and the earlier step trials.

## Planted faults

`signoff run` plants each fault of the configuration in a copy of the project and expects one row to fail. Each patch in `tests/faults/` begins by saying that it is a deliberate test bug.

| fault | slip | row that must fail |
|---|---|---|
| `logic_vote_sign.patch` | the shared eye trainer takes the even sampler's vote with the wrong sign | `logic_failures` |
| `frontend_half_pmos.patch` | the front end's input PMOS with three fingers in place of six, which moves its trip point by -41.3 mV at typical (schematic, hand run of the patched copy) | `frontend_offset` |
| `clock_leg_slip.patch` | the CKN leg's own copy of the clock buffer, with the clock gate's NAND2 in its first stage, with its last stage a decade small, 175.2 ps of leg skew at typical (`clock_skew` bench by hand on a patched copy, schematic and extracted layout, `build/run/clockgate-fault-clock_skew`; slow and fast not run on this patch) | `clock_leg_skew`, on the `clock_skew` bench, which runs the clock deck at the corner's own point alone (about 37 CPU s a corner) |
| `delay_inverter_mid_via.patch` | the delay inverter's layout without the via that takes its middle node into the second stage | LVS of `signoff/delay_inverter.toml` |

## Drawn cells

The sampler, the SR latch and the delay inverter are drawn by short klayout.db scripts, `layout/sampler.py`, `layout/sr_latch.py` and `layout/delay_inverter.py`, with a few shared helpers in `layout/common.py`. Each script places the kit's own PCells at the schematic's sizes and draws the wires, the substrate and well taps and the port labels. `make gds CELL=NAME` runs one script with KLayout's python (`$PYTHON_EXE`) and writes `build/gds/NAME.gds`, and `make gds-all` writes all three (`make all` includes it). The GDS files are not committed.

| cell | size (um) | layout |
|---|---|---|
| `sampler` | 41.5 by 15.8 | Input pair in four fingers a side (1.5 um each) in the order AABBBBAA on one diffusion, so both devices have one centroid, with a dummy at each end tied to the tail. Latch, reset devices and output buffers are mirrored about the pair's axis, and the cross-coupling wires are equal in length. The pair's drains reach the latch on Metal3 tracks of equal length, and the clock runs up the axis on Metal4. The 150 fF MIM sits beside the pair with its bottom plate on the ground rail, and the two reference resistors are bent into eight stripes each. The reference's 16 um enable switch is drawn in eight fingers. |
| `sr_latch` | 4.2 by 8.8 | Both NAND halves on one diffusion, mirrored about the shared supply stripe, with q and qb on Metal2 of equal length. |
| `delay_inverter` | 6.6 by 12.0 | One layout, used by the data path and by every clock leaf. |

The wiring of each mirrored pair of nodes is equal within 0.15 fF, as extracted from the layouts (`signoff extract signoff/sampler.toml sampler sr_latch`, capacitance only):

| nodes | wiring (fF) |
|---|---|
| sampler `latchn`, `latchp` | 3.07, 3.11 |
| sampler `xn`, `xp` (pair drains) | 3.23, 3.38 |
| sampler `bufn`, `bufp` | 1.38, 1.42 |
| sampler `outn`, `outp` | 0.89, 0.93 |
| SR latch `q`, `qb` | 1.72, 1.73 |

Each cell has its own configuration of kind analog, `signoff/sampler.toml`, `signoff/sr_latch.toml` and `signoff/delay_inverter.toml`, at the slice's three corners. It runs DRC with the kit's KLayout deck, LVS with Magic and Netgen, capacitance extraction and one row on the extracted netlist. A row's bench holds only drawn cells. What the lane puts around them beyond that is written into the deck as kit devices: the spine driver's last two stages in front of the delay inverters, the clock pins of the divider and deserialiser, the deserialiser's first stage on the latch outputs, and the lane's wire estimates. LVS reads each schematic without its estimated wire loads (`build/lvs/CELL.spice`, which `make gds` writes), because those capacitors are not drawn devices. In the slice's configuration, `signoff/saulane.toml`, the three cells carry their layout too, so every bench there simulates their extracted netlists in place of the schematics and their estimated wire loads. The other cells stay schematics with their estimated wires. For a hand run, `make extracted` writes the three netlists to `build/extracted/` (`signoff extract`), and `EXTRACTED=build/extracted` makes `tools/runfolder` take them in place of the schematics. `make plot-layout` draws the sampler's layout from the built GDS (`doc/layout_sampler.png`, `tools/plot_layout.py`).

| row (configuration) | figure | typical | slow | fast | limit | source and run |
|---|---|---|---|---|---|---|
| `sampler_offset` (`signoff/sampler.toml`) | input-referred offset, mean and 3 sigma of 20 mismatch samples | -10.9 and +18.0 mV | not in the row | not in the row | within 25 mV at typical, the specification's sampler row | extracted sampler and SR latch, `signoff run` by hand (`build/run/backcells-signoff-sampler`) |
| `latch_errors` (`signoff/sr_latch.toml`) | wrong SR latch outputs behind both samplers, PRBS7 at 2 Gb/s | 0 of 82 | 0 of 82 | 0 of 82 | 0, over at least 64 decisions (own row) | extracted SR latch and sampler, CI of 9a3853f |
| set, reset and clock to q of the even latch (printed) | delay | 43.2, 80.5, 166.0 ps | 61.2, 114.3, 233.3 ps | 30.3, 57.8, 120.4 ps | no row | same run |
| `delay_match` (`signoff/delay_inverter.toml`) | data path's cell delay less the clock leaf's, the larger data-edge magnitude against the leaf's rising edge, mean and 3 sigma of 30 mismatch samples | -1.2 and +5.1 ps | -1.1 and +7.1 ps | -1.7 and +4.4 ps | within 10 ps at every corner (own row) | extracted delay inverter, sampler and SR latch, `signoff run` by hand (`build/run/backcells-signoff-delay_inverter`) |

The offset is read from a ramp in 0.5 mV steps. In CI of 9a3853f, with the 4 um reference switch, it read -12.4 and +24.5 mV. The 16 um switch took about 1 mV of the systematic offset, which is now 4.25, 2.75 and 6.25 mV without mismatch at typical, slow and fast (extracted, `build/run/backcells-so-after-nominal`). Note that the samples before and after the redraw are not paired, because the extraction has more devices and so draws other mismatch, and part of the row's gain is the draw. Most of the remaining systematic offset is the pair's kickback through the bench's 50 ohm data source, about 4 mV, which is not mended. The delay match takes each sample's larger edge, so a sample whose edges part in opposite directions can't hide either. The data path's dummy gate is 7 um, which puts both data edges within 1.6 ps of the clock leaf at every corner without mismatch (`build/run/backcells-dm-w7-CORNER`).

The reference resistors are drawn so that LVS reads the schematic's 100 um. The kit's model gives the bent resistor about 3% less resistance than a straight one of that length, the same for both, so the reference stays at half the supply (`doc/design_notes.rst`). `make latch` and `make delay-match` run the two new benches on the schematics at one corner (`CORNER=slow`), and `signoff sim signoff/CONFIG.toml BENCH` runs them on the extracted cells. `make test-layout` checks the delay measure on known edges, with the larger edge first and last and with opposite signs, and on inputs with a missing edge, which must fail.

## Wire loads doubled

Every estimated wire load in the cells is written as `{wire_scale*C}`. `make wire-doubling` runs the deskew, match, drift and lane benches at each corner with `WIRE_SCALE=2`, which `tools/runfolder` writes into the run folder's own copy of `levels/params.spice`, and `make wire-bench BENCH=NAME CORNER=NAME` runs one of them. Both take the drawn cells' extracted netlists (`make extracted`, `EXTRACTED=build/extracted`), whose wires are drawn and so are not scaled. The runs stay outside CI. The table sets CI of cd81e22 (1x) beside hand runs of the same cells with the loads doubled (2x, `build/run/wire2-BENCH-CORNER`, run side by side while other runs kept the load average at 7 to 11 on 8 cores), all on the schematic and extracted layout. The match bench's ten mismatch samples at 2x ran with `signoff sim signoff/saulane.toml match --corner typical` on a copy of this release whose `levels/params.spice` holds `wire_scale=2` (its run folders moved to `build/signoff/wire2-match-samples`).

| figure | typical, 1x / 2x | slow, 1x / 2x | fast, 1x / 2x |
|---|---|---|---|
| largest deskew step | 10.7 ps / 10.5 ps | 14.0 ps / 13.7 ps | 8.0 ps / 7.8 ps |
| deskew range | 289.4 ps / 282.4 ps | 374.9 ps / 365.7 ps | 217.4 ps / 212.2 ps |
| path_match without mismatch | 23.1 ps / 38.8 ps | 25.7 ps / 44.7 ps | 31.9 ps / 44.5 ps |
| path_match over ten mismatch samples | 12.3 to 53.7 ps / 23.7 to 70.5 ps | not run | not run |
| CKP against CKN through the channel | 6.3 ps / 8.8 ps | 2.5 ps / 5.1 ps | 4.4 ps / 9.0 ps |
| launch_offset | 14.3 ps / 15.0 ps | 24.9 ps / 24.5 ps | 11.9 ps / 12.8 ps |
| drift at fixed codes | 11.5 ps / 13.2 ps | 18.0 ps / 23.6 ps | 8.8 ps / 10.6 ps |
| PRBS7 errors in the lane | 0 / 0 | 0 / 0 | 0 / 0 |
| RX-pad eye height | 374.4 mV / 374.8 mV | 466.7 mV / 468.0 mV | 291.8 mV / 293.2 mV |
| RX-pad eye width | 0.892 UI / 0.884 UI | 0.849 UI / 0.845 UI | 0.905 UI / 0.903 UI |
| least margin at the sampler input, early | 0.314 UI / 0.340 UI | 0.270 UI / 0.305 UI | 0.365 UI / 0.384 UI |
| least margin at the sampler input, late | 0.521 UI / 0.483 UI | 0.520 UI / 0.468 UI | 0.481 UI / 0.457 UI |
| deserialiser setup | 397.3 ps / 399.1 ps | 354.3 ps / 359.6 ps | 436.4 ps / 435.8 ps |
| deserialiser hold | 188.1 ps / 200.9 ps | 269.6 ps / 287.5 ps | 162.0 ps / 166.8 ps |
| trained deskew code | 22 / 22 | 22 / 22 | 23 / 23 |

With the loads doubled the lane counts no error in 144, 128 and 144 bits, and every figure with a row stays inside it except path_match. The clock path slows more than the data path, because the spine, the leaves and the clock pins carry more estimated wire than the data path's copy of them, so path_match without mismatch rises from 23 to 32 ps to 39 to 45 ps, and three of the ten mismatch samples miss the 50 ps row (52.2, 62.7 and 70.5 ps at samples 2, 7 and 9, against 37.1, 44.6 and 53.7 ps at 1x). Drift at slow rises to 23.6 ps, inside the 25 ps stretch goal, the trained codes do not move, and the margins at the sampler move by at most 0.052 UI.

## Open items

Every unmet row and every part not built yet is listed in `signoff/pending`, with its reason. CI prints that file.

## Documents

| file | contents |
|---|---|
| `doc/model.rst` | the C++ model's equations, inputs and commands |
| `doc/design_review.rst` | faults found in the plan, the first lane and the trained release, their fixes and the tests or runs that cover them |
| `doc/datasheet.rst` | the slice for the user who integrates it: ports, registers, modes, training, every row with its figure and run, timing budget, energy |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `doc/channel_loss.png` | channel insertion loss and crosstalk with the 4.5 to 5.5 dB limit, made by `tools/plot_channel.py` from the channel bench of the run in `doc/results_values.csv` (`make plot-channel`) |
| `doc/lane_eye.png` | RX-pad eye at slow with the 250 mV by 0.7 UI limit, made by `tools/plot_eye.py` from the lane bench at slow of the run in `doc/results_values.csv` (`make plot-eye`) |
| `doc/lane_eye_typical.png`, `doc/lane_eye_fast.png` | RX-pad eyes at typical and fast without limits, made the same way from the lane bench at each corner (`make plot-eye`) |
| `doc/model_margins.png` | each data lane's model margins at typical, slow and fast with the 0.15 UI limit, made by `tools/plot_margins.py` from the model bench at each corner of the run in `doc/results_values.csv` (`make plot-margins`) |
| `doc/training_trace.png` | every lane's deskew code through training on the model at typical, with the sequencer's phases, made by `tools/plot_training.py` from `saulane_model run --trace` on the tables of that run's model bench at typical (`make plot-training`) |
| `doc/layout_sampler.png` | the sampler's core and its input pair in the order AABBBBAA with a dummy at each end, with a scale bar, made by `tools/plot_layout.py` from `build/gds/sampler.gds` (`make plot-layout`) |
| `doc/results_values.csv`, `doc/results_printed.csv` | the values of the signoff run behind the results tables, with the run's name, and the figures that its benches printed, taken in by `make tables` |
| `doc/results_extra.toml` | the results tables' figures that come from runs other than the signoff run, or from its bench logs |
| `meas/README.md` | the `lanemeas` measurement tool |
| `benches/lane/README.md`, `benches/match/README.md` | the lane and match benches |
