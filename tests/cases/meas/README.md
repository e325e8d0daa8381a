# lanemeas test inputs

The `cli` test (`meas/tests/test_cli.cpp`) writes its generated inputs, named `cli_*.txt`, into its build folder on every run. They hold a clock with two bit columns in both wrdata layouts, sent and received bit streams, a jittered NRZ eye, a capture window, and an RC low-pass with its S21 and pulse response.

`rc_pulse.sp` is an RC low-pass deck that the `ngspice_rc` test simulates, so that lanemeas is also run on real wrdata output in both layouts.

The other files are written by hand and must each be refused by lanemeas.

| file | fault |
|---|---|
| bad_number.txt | a letter O inside a number |
| bad_columns.txt | a row one column short |
| bad_time.txt | a time repeated |
| short.txt | a single row |
| header.txt | a vector name header from `wr_vecnames` |
| bad_bits.txt | a character other than 0 or 1 |
| empty.txt | no bits |
