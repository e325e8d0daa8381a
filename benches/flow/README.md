# Flow bench

The flow bench takes the slice's logic through the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` for the ihp-sg13g2 platform, from RTL to a routed and extracted layout. The design is `slice_top`: `slice_logic` with every module that it instantiates, and each lane's `rx_gearbox` and `tx_gearbox`, at their own clocks. Each lane's `deskew_decoder` is left out: it sits in the lane beside the deskew line that it drives, as in `lane_logic`, so the logic hands each lane a 5-bit code rather than 31 unit enables. It is combinational, and `make lint-logic` synthesises it with `lane_logic`. The bench then times the layout in one OpenSTA session at the slow and fast corners with a 5% early and late derate, and prints the cell count after synthesis, the router's violation count and the worst slack at each corner.

CI runs the bench as the command bench `flow` of `signoff/saulane.toml`, whose six rows (route_violations, setup and hold slack at slow and fast, flow_derate) are the specification's.

Synthesis reads the same sources as the logic benches. `run_flow` takes the list from `make flow-sources`, which prints `TOP_RTL` of `mk/logic.mk`, and copies the files into `rtl/` in the run folder before the flow starts. The flow reads the copies with Yosys's `read_slang` (`SYNTH_HDL_FRONTEND = slang`). Note that the copy is needed because the stages run as separate make calls, and make would rebuild every stage from synthesis if a source changed during the run. `rtl/source_state.txt` records the commit and the state of `rtl/` that the copy was taken from.

## Running it

```
make flow
```

The run folder is `build/run/flow`, or `RUN` if you set it. Under signoff it is `$SIGNOFF_DIR`. The flow's own work folders (`logs`, `objects`, `reports`, `results`) are placed in `orfs/` inside the run folder, and that folder is emptied at the start of every run, so nothing is reused from an earlier run and nothing is written into the installed flow. Each stage writes its log to `flow_STAGE.log` in the run folder, and the timing session writes `flow_report.log`. The flow runs with four threads (`NUM_CORES=4`).

`make test-flow` runs the short tests of the cell, violation and derate readers on the inputs in `tests/cases/flow/`. It is part of `make test`.

## Clocks

| clock | source | period | registers |
|---|---|---|---|
| `rx_clk250` | port, from the RX divider on the CKP spine | 4 ns | the RX gearboxes |
| `clk` | generated, divided by 2 from `rx_clk250` at the Valid lane gearbox's own divider | 8 ns | the RX half of `slice_logic` |
| `tx_clk250` | port, from the TX divider | 4 ns | the TX gearboxes |
| `tx_clk` | port, from the TX divider, rising with `tx_clk250` | 8 ns | the TX half of `slice_logic`, the TX gearboxes' word toggles |

Every RX gearbox divides `rx_clk250` in the same way from the same reset, so each loads its word on the `rx_clk250` edge where `clk` falls, and `clk` captures it 4 ns later. The Track lane gearbox's divider drives the `rx_clk` port, so that the port's buffer does not sit on the word clock's tree. The TX divider lies outside the logic, so no path from `tx_clk250` leads to `tx_clk` for a generated clock (OpenSTA's `check_setup` reports one that lacks it), and `tx_clk` is a clock of its own at its port, timed against `tx_clk250` on their common rising edges.

## Settings

`config.mk` holds the design's settings for the flow. Every other setting is the platform's default.

| setting | value | reason |
|---|---|---|
| `CORNERS` | `slow fast` | repair and timing see both corners in every stage |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45%, 0.60 | a modest density keeps routing short |
| `REMOVE_ABC_BUFFERS` | 1 | synthesis's buffers come out at the floorplan, and repair buffers only where fanout, slew or timing needs it |
| `PLACE_PINS_ARGS` | `-corner_avoidance 20 -exclude left:* -exclude right:*` | the ports go on the top and bottom edges, because at the left and right edges every row's rail has a via stack up to the power ring, and a Metal3 port beside one left a spacing violation that 16 router passes could not clear |
| `SKIP_ANTENNA_REPAIR_POST_DRT`, `POST_DETAIL_ROUTE_TCL` | 1, `post_route.tcl` | the antenna repair after detailed routing takes the filler out, places a diode, puts the filler back and routes again, up to `MAX_REPAIR_ANTENNAS_ITER_DRT` times |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1, 1 | a free site either side of each cell for pin access on Metal2 |
| `SKIP_REPORT_METRICS` | 1 | the stages skip their timing reports; the bench times the final layout itself |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the library's fanout limit of 8 binds the tree's leaves and root too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | the port delays move to the tree's mean arrival once it is built, so repair waits until the SDC is read again |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.05 ns, 0.1 ns | repair aims past zero so that the final extraction does not undo it |
| `MAKE_TRACKS` | `make_tracks.tcl` | the platform's tracks miss the cells' grid; these use 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| `FASTROUTE_TCL` | `fastroute.tcl` | a layer adjustment of 0.5 on Metal2 and 0.3 on Metal3 to Metal5, in place of 0.05, so that Metal2 stays free for pin access |
| `SKIP_INCREMENTAL_REPAIR` | 1 | timing repair ends with the clock tree, on placement parasitics with the margins above; global routing does not repair again |
| `FILL_CELLS`, `PRE_DETAIL_ROUTE_TCL` | `sg13g2_fill_1 sg13g2_fill_2`, `pre_route.tcl` | filler without decap, placed before detailed routing |
| `DETAILED_ROUTE_END_ITERATION` | 20 | bounds the detailed router |

## Constraints

`constraint.sdc` is read by every stage and again after clock tree synthesis.

| item | constraint |
|---|---|
| clocks | as in the table above, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| crossings between the RX clocks (`rx_clk250`, `clk`) and the TX clocks (`tx_clk250`, `tx_clk`) | at most 8 ns from launch to capture without clock latency, no hold check |
| RX gearbox word into `clk` | hold judged against the `clk` edge half a word clock before the word's load |
| lane slips from `clk` into the RX gearboxes | two `rx_clk250` periods for setup, hold at the launching edge |
| `rst` | at most 8 ns from the port without clock latency, no recovery or removal check against a running clock |
| derate | 0.95 early and 1.05 late on every cell and net delay |
| every input, clocks too | driven by `sg13g2_buf_4` |
| every output | 10 fF load |
| ports `rx_byte`, `rx_clk` | budgeted against `rx_clk250` |
| ports `tx_byte` | budgeted against `tx_clk250` |
| other ports named `tx_*` | budgeted against `tx_clk`, every other port against `clk` |
| input delay | at most a quarter of the port's clock period (1.0 ns or 2.0 ns), at least 0.1 ns |
| output delay | at most a quarter of the port's clock period, at least 0.0 ns |

The two groups of clocks have one frequency but no fixed phase, because the RX clocks come from the forwarded clock and the TX clocks from the local divider. Every signal that crosses between them goes through a synchroniser in the RTL, which is why a crossing is bounded but has no hold check. The slip exception holds because word alignment skips the words of five word clocks after it changes a slip. `rst` is released while the forwarded clock and the TX divider are parked, which every gearbox divider needs to start on the same edge.

Port delays count from the mean clock arrival at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`). Before the tree that is the clock port itself. After it, the delays refer to the clock pin of the register nearest the tree's mean at every corner, so that a port's hold check sees the real tree.

## Figures

The timing session (`report.tcl`) loads `6_final.odb` and `6_final.sdc`, reads the flow's OpenRCX extraction `6_final.spef` for both corners, and propagates the clocks. The slow corner is the platform's `sg13g2_stdcell_slow_1p08V_125C` Liberty and the fast corner is `sg13g2_stdcell_fast_1p32V_m40C`.

| figure | meaning |
|---|---|
| `synth_cells`, `synth_buffers` | cells after the flow's synthesis (Yosys and ABC), and the buffers among them, from `synth_stat.txt` |
| `route_violations` | violations after the detailed router's last pass, antenna repair included, from `5_2_route.log` |
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | worst setup and recovery slack at that corner |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | worst hold and removal slack at that corner |
| `derate_pct` | the least of the early and late derates on cell and net delays, read back from the constraints as the timer holds them |

The bench fails when a stage of the flow fails, when a result or log is missing, when the synthesis report's cells do not add up to its total, when `check_setup` reports an unconstrained endpoint or any other problem, when the router's violation count cannot be read or disagrees with the number of violations in `5_route_drc.rpt`, when a derate line cannot be read or the cell or net delays lack an early or a late derate, or when `report_worst_slack` over both corners differs from the worse of the two corners' own slacks. The cell count, the route violation count and the slack figures are read from the flow's own reports and from OpenSTA, and none is printed from a constant.

The derate is read back by writing the loaded constraints with `write_sdc` and reading its `set_timing_derate` lines. The per-corner slack and total negative slack come from OpenSTA's `worst_slack` and `total_negative_slack` with `-corner`, and the worst path of each check at each corner is written to `flow_CHECK_CORNER.rpt` in the flow's reports folder.

## Run time

The design synthesises to 9,414 cells in the flow, 1,465 of them buffers that ABC adds and the floorplan removes, so the die is about 683 um a side at 45% utilisation with 982 ports on its top and bottom edges. The final layout holds about 10,600 cells besides the filler. The table gives the stages of `run_flow` with four threads (run folder `build/run/flow-c4`, a hand run), while three lane decks and another flow run kept the machine's load average at 3 to 9 on 8 cores. The detailed router gives the same result with two threads and with four: the same violations after each pass, and the same slack to the picosecond as CI of d368f0b.

| stage | wall time | note |
|---|---|---|
| synthesis | 45 s | |
| floorplan | 18 s | |
| placement | 77 s | |
| clock tree and repair | 44 s | |
| global and detailed routing | 12 min 7 s | detailed passes of 3 min 6 s, 2 min 43 s and 2 min 10 s, leaving 2,733, 559 and 390 violations, then 6 and 0; one antenna violation, repaired, and a second route of 1 min 4 s with 0 violations |
| fill, extraction, timing | 86 s | |
| in all | 16 min 37 s | |

With two threads the same flow took 1,513 s in CI of d368f0b, 1,218 s of them in routing, where it started 42 minutes into the slice's run. Lower densities do not shorten it: at 35% and 30% utilisation (placement density 0.50 and 0.45) the first detailed pass still left 3,092 and 2,729 violations, and routing took 1,262 and 1,240 s on two threads (hand runs `build/run/flow-u35` and `flow-u30`), so the die stays at 45%.

The run before the RX gearbox and the PRBS generator were trimmed (10,944 cells, `build/signoff/saulane.sim.flow`) took 20 min 48 s under a load average near 11, with a first detailed pass of 4 min 36 s and 3,245 violations. The earlier runs show where the time goes. Without the padding of one site either side of every cell, pin access took about 4 minutes in each of global and detailed routing (`build/run/flow-a5`). With Metal2 at the same layer adjustment as the other layers, the first detailed pass took 7 min 32 s and the next two about 5 minutes each (`build/run/flow-a6`). Timing repair after global routing took about 6 minutes on top (`build/run/flow-a4`). A detailed route that leaves an antenna violation routes again after the repair, which took 1 min 27 s in `build/run/flow-trim`.

## Limits of the bench

Both corners use the nominal OpenRCX extraction of the platform, since its rules file holds one process corner. The flow's Liberty corners are at 1.08 V and 1.32 V, which lie beyond the specification's 1.14 V and 1.26 V, so the slow corner is the harder one for setup and the fast corner the harder one for hold. Both corners are timed in one session. A path report of such a session draws the generated `clk`'s capture edge up to its divider with the other corner's delays, but at the clock tree stage a session with the slow corner alone gave the same worst setup and hold slack at slow as one with both corners, path group by path group (`build/run/flow-a4`, placement parasitics, hand run).
