# lanemeas

lanemeas turns ngspice waveforms into the lane's figures: the bit stream at a set of capture nodes, the bit errors against the stream sent, the eye at a node, the setup and hold margin of a capture element, and the agreement of a channel's pulse response with its S21. It is a small C++17 library (`meas/src`) and one command-line tool. You build and test it with:

```
cmake -S meas -B build/meas && cmake --build build/meas -j1 && ctest --test-dir build/meas --output-on-failure
```

The tool is not installed. Scripts call `build/meas/lanemeas`.

## Input files

Waveforms are written by ngspice's `wrdata FILE v(a) v(b) ...`. The default layout repeats the time before each vector (`t a t b`). With `set wr_singlescale` one time column comes first (`t a b`). lanemeas detects the layout from the repeated time columns, and you can force it with `--singlescale` or `--paired`. A column number (COL) counts the vectors from 1 in the order they were given to wrdata, whatever the layout.

A file is refused when a field is not a finite number, when its rows have unequal column counts, when its time does not increase from row to row, or when it holds fewer than two rows. A `wr_vecnames` header is refused too. Bit files hold only the characters 0 and 1, and whitespace is ignored.

Every command prints its figures as `name = value` lines on stdout. When an input is missing or cannot be judged, the command prints no figure, writes the reason to stderr and exits with status 2.

## Commands

### sample

```
lanemeas sample --file F --clock COL --bits COL,COL,... [--edge rise|fall] [--delay S] [--threshold V] [--from S]
```

At each active clock edge after `--from`, every listed column is read at the edge time plus `--delay`, interpolated, and compared with the threshold. The listed columns give the bits of each word in time order, so `--bits 2,3` after the even sampler's edge prints the even bit first. The threshold defaults to the middle of the clock column's range. You should give it explicitly (VDD/2 of the corner) when the clock may not reach both rails. Edges whose sampling instant falls past the end of the file are skipped. The output is one line of 0 and 1 characters.

### compare

```
lanemeas compare --sent FILE --received FILE [--min-bits 127] [--max-shift 256]
```

The shift s runs from minus `--max-shift` to `--max-shift`. A positive s compares `received[i + s]` with `sent[i]`, for a record that starts before the first bit sent; a negative s compares `received[i]` with `sent[i - s]`, for a record that starts later in the stream (as the lane bench's does). Only shifts that leave at least `--min-bits` bits to compare are tried, and the shift with the fewest errors wins, the smallest magnitude on a tie and the positive one first. The polarity is never searched, so an inverted link shows about half its bits in error. The command fails when no shift leaves `--min-bits` bits.

| figure | meaning |
|---|---|
| shift | signed alignment, as above |
| bits | bits compared at that shift |
| errors | bits that differ |
| longest_run | longest run of equal sent bits among those compared, counting only a run with a compared bit of the other value on both sides |

### eye

```
lanemeas eye --file F --col COL --ui S --from S [--to S] [--level V] [--dump FILE]
```

The waveform between `--from` and `--to` (default its end) is resampled with a step of 1 ps or UI/1000, whichever is smaller, and folded modulo the UI, with phase 0 at time 0. Each of 100 phase bins keeps the lowest sample at or above the level and the highest sample below it. The bin's opening is their difference, and the height is the largest opening over the bins. A closed eye gives a negative height. The width is the largest circular gap between the folded crossings of the level. The level defaults to the middle of the node's range in the window. `--dump` writes the folded traces as `phase_ui value` lines, with a blank line between UIs, for a plot.

| figure | meaning |
|---|---|
| eye_height_mv | opening at the best instant, mV |
| eye_width_ui | largest gap between folded crossings, UI |
| eye_phase_ui | phase of the best instant, UI, at the middle of the widest run of bins with the best opening |
| eye_crossings | crossings of the level in the window |

### margin

```
lanemeas margin --file F --data COL --clock COL[,COL...] [--edge rise|fall] --threshold V [--from S]
```

For every active clock edge at or after `--from`, setup is the time from the last data crossing since the previous active edge to this edge, and hold is the time from this edge to the first data crossing before the next active edge. A cycle with no data crossing leaves that side unbounded for that edge. The command fails when there is no active edge, when the data never crosses, or when one side is unbounded at every edge. With several clock columns, such as the CKP and CKN legs of a half-rate sampler pair, each is judged against the data on its own edges and the least setup and hold over all of them are printed, and the command fails when any one of them fails.

| figure | meaning |
|---|---|
| setup_ps | least setup over the edges, ps |
| hold_ps | least hold over the edges, ps |
| margin_edges | active edges judged |
| setup_colN_ps, hold_colN_ps | each clock column's own least setup and hold, with several columns only |
| setup_col, hold_col | the clock column that sets setup_ps and hold_ps, with several columns only |

### pulsecheck

```
lanemeas pulsecheck --ac F --tran F [--col 1] --pulse S --edge S [--start 0] [--amplitude 1] [--baseline 0] [--tol 0.05]
```

The ac file holds `freq re(S21) im(S21)` on a uniform grid, which may start at 0 Hz or at any multiple of its step. Bins below the first point are filled in towards the real part of the first point at 0 Hz. The pulse is a trapezoid of `--amplitude` that starts rising at `--start`, with a 10-90% edge of `--edge` and a width of `--pulse` at half height. In ngspice terms that is `PULSE(0 A start tr tf pw)` with tr = tf = edge/0.8 and pw = pulse - tr. The expected response is the pulse's spectrum times S21, summed as a one-sided Fourier series onto the transient's own time points. The transient less `--baseline` is compared with it. The transient must end before 1/step of the ac grid, because the series repeats with that period. The highest ac point should be well above 1/edge, or the series rings.

| figure | meaning |
|---|---|
| pulse_peak_sim, pulse_peak_fft | largest excursion of the transient and of the series, V |
| pulse_delay_sim_ps, pulse_delay_fft_ps | time of that peak after the pulse's centre, ps |
| pulse_error_pct | largest difference between the two over the transient's peak, % |

The command exits with status 1 after printing its figures when the error exceeds `--tol`.

## Tests

Each test executable prints one line for each check and closes with `N passed, N failed`. The signals are built with known answers: PRBS7 streams sampled on both clock edges, NRZ eyes with set levels and two-valued jitter, capture windows whose worst setup and hold fall on early and late edges in turn and on either of two clock legs in both orders, runs of equal bits cut by either end of the compare, and an RC low-pass whose S21 and pulse response are known in closed form. The `cli` test writes its inputs to `tests/cases/meas` and runs the built tool on them and on the hand-written broken files there. The `ngspice_rc` test simulates `tests/cases/meas/rc_pulse.sp` and runs the tool on ngspice's own output, so it needs ngspice and fails without it.
