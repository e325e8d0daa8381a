# Test project

The text before the table stays.

## Results

<!-- results table: begin (written by tools/results_tables.py) -->

Generated from CI of test by `tools/results_tables.py --values tests/cases/records/values.csv --run "CI of test"`. Every figure is of CI of test unless its row names another run.

| figure | typical | slow | fast | specification | source and run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, typical corner (`prbs_typical`) | 0 errors | not in the row | not in the row | 0 errors at typical | schematic, CI of test |
| RX-pad eye height at the best instant (`eye_height`) | 374.4 mV | 467.3 mV | 292.1 mV | at least 250 mV at slow | schematic, CI of test |
| driver pull-up impedance after calibration (`pullup_impedance`) | 29.2 to 31.0 ohm over 3 mismatch samples | 29.5 to 31.0 ohm over 10 mismatch samples | 29.6 to 31.3 ohm over 10 mismatch samples | 27 to 33 ohm, 3 mismatch samples at typical | typical: schematic, CI of test; slow and fast: schematic, `signoff sim` of the zcal bench |
| largest deskew step (`deskew_step`) | 10.5 ps | 13.7 ps | 7.9 ps | at most 15 ps | schematic, CI of test |
| CKP against CKN leg skew | 2.8 ps | 2.0 ps | 2.2 ps | 12 ps planned | schematic, CI of test |
| StrongARM input-referred offset (`sampler_offset`) | -1.3 and +13.8 mV, mean and 3 sigma of 3 samples | not in the row | not in the row | within 25 mV, mean and 3 sigma of 3 samples at typical | schematic, CI of test |
| energy per bit (`energy`) | 8.40 pJ/bit | not in the row | not in the row | at most 20 pJ/bit at typical | schematic, `signoff sim` of the power bench |
| model margin before the sampling point (`margin_early`) | 0.351 UI | 0.327 UI | 0.390 UI | at least 0.15 UI | model, CI of test |
| idle exit to error-free data (`wake`) | 9 word clocks | 10 word clocks | 8 word clocks | at most 8 word clocks (stretch) | model, CI of test |
| setup slack slow (`setup_slack_slow`) | not measured | not in the row | not in the row | at least 0 ns at typical | CI of test: not measured |
| fall minus rise delay at the sampler input (`rise_fall_split`) | 2.6 ps | 16.2 ps | 2.2 ps | own row, at most 15 ps | schematic, CI of test |
| Track lane's edges against the decision points | 3.7 and 7.2 ps early | not run | not run | within one deskew step | schematic, `make lane-track` |

<!-- results table: end -->

The text after the table stays.
