# Clock distribution bench

The clock bench runs the RX forwarded-clock path of the slice in transistors: the pads, the clock receiver, both leg buffers with their spine drivers, both spines and all 36 clock leaves. Lane 0, at the far end of the spine, carries its own back end (`rx_back`) at the corner's own supply and temperature and a `clock_load` cell at the other points, and the other 17 lanes' clock pins are `clock_load` cells. The pads are driven from 30 ohm sources with 100 ps edges, about the edge rate that the channel leaves at the RX pads, and both legs start at mid-rail, where a running clock holds the centre tap, so the clock termination starts at its running level.

The spine is TopMetal1, 2 um wide and 990 um long across 18 lanes at a 55 um pitch (0.018 ohm a square, +0.35%/K, about 0.2 fF/um with the crossings below), and the driver taps it between lanes 8 and 9. The CKP and CKN spines run 10 um apart, and each lane's two spine sections are coupled by 0.86 fF (15.7 aF/um, the kit's Magic side-wall rule for TopMetal1 at that spacing). The Track lane sits on lane 9, next to the tap, and the simulated data lane on lane 0.

The first stage of each spine driver is the RX clock gate, a NAND2 with the enable `en` of `rx_clock_slice`. With `en` low the spines sit low and every clock pin of the slice is held low. The one-lane wrapper `rx_clock`, which this bench and the lane, match and drift benches use, ties `en` high.

## Running it

```
make clock CORNER=slow
```

The run folder is `build/run/clock-CORNER`. The script runs the deck at the corner's own supply and temperature and at six supply and temperature points (1.14, 1.2 and 1.26 V at -40 and 125 C), one after another (`CLOCK_JOBS=N` runs N at once by hand). The six points include the drift bench's five, and 1.20 V at 125 C stays although the drift bench leaves it out: at slow it sets the spine wire delay (0.493 ps against 0.489 ps at 1.26 V) and the top of CKP's spread (0.542 ps against 0.539 ps at 1.14 V).

With `CLOCK_POINTS=corner` the script runs the corner's own point alone, in `build/run/clock_skew-CORNER`, and prints that point's figures. This is the `clock_skew` bench, which carries the row clock_leg_skew on a deck of about 40 CPU s, so that the planted fault clock_leg_slip, which reruns its row at every corner, does not rerun the other six points.

`make clock-corners` runs the clock, clock_pins and back_start benches at typical, slow and fast, or at the corners listed in `CLOCK_CORNERS`, and `make clock-crossed` runs them at the eight crossed corners, outside CI. Each bench's output is kept in `build/run/BENCH-CORNER.txt`, and the target fails at the end if a bench failed or its deck counted a failed measure.

## Figures

| figure | meaning |
|---|---|
| `ckp_delay_ps`, `ckn_delay_ps` | RX pad pair crossing to the rise of lane 0's leaf output through VDD/2, each stage's edge taken after the one before it |
| `leg_skew_ps`, `leg_skew_abs_ps` | CKP delay less CKN delay, and its magnitude (row clock_leg_skew, read from the `clock_skew` bench) |
| `spine_rc_ps` | later spine end less the driver tap, at the corner's point |
| `spread_ckp_ps`, `spread_ckn_ps` | lane 17's leaf against lane 9's, both on load cells, so the spine alone |
| `lane_spread_ckp_ps`, `lane_spread_ckn_ps` | lane 0's leaf, on its own back end, against lane 9's |
| `leaf_low_pct`, `leaf_high_pct` | highest low and lowest high level of lanes 0 and 9's leaves over every point, in % of the point's supply (rows clock_leaf_low and clock_leaf_high) |
| `spread_move_ps` | largest minus smallest `spread` over the seven points, worse leg (row clock_spread_move) |
| `spine_rc_max_ps` | `spine_rc_ps` at the worst point (row spine_rc) |
| `bench_cpu_s` | CPU seconds of the bench's ngspice runs, user and system |

Two short decks go with it. `benches/blocks/clock_pins.sp` (bench clock_pins) compares the charge that the load cell and a lane's back end take on each edge of each leg, and `benches/blocks/rx_back_start.sp` (bench back_start) starts two lanes' back ends at the spine's two far ends in opposite divider states and compares their word clocks and words in three starts. In the first the other die parks its clock, and the resets and the clock gate open before it starts. In the second the other die's clock runs from the start, lane 17's reset is released 50 ps after lane 0's, and the gate opens after both while the CKP leg is low at the gate's input. The opening is a fixed time in the middle of the 63 ps over which that low half overlaps at typical, slow and fast. A change of the clock path's insertion delay needs a new opening time, and the two placement figures show how far the opening sat from the CKP leg's edges. The third is the first without the resets, and shows that the divider states differ without them. `word_bits_apart` and `word_clock_apart_ps` are the worse of the first two starts, whose own figures carry the prefixes `parked_` and `running_`, and `gate_after_ckp_fall_ps` and `gate_before_ckp_rise_ps` give where the gate opened in the second.
