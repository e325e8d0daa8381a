Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
The first table holds the eight faults that review found, the second the five
cases found by a later reading of the plan, the third the cases found in the
first lane and the training plan, the fourth those found in the trained
release, and the fifth those found in the clock-distribution release. Each
row gives the failing case, its severity, the fix or the reason for none, and
the test or run that covers it. A row whose fix is not built
says so, and names its key in ``signoff/pending`` where it has one. Figures
marked CI of 09315fd come from ``.ci/run`` on that release.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Track launched at 0 degrees sits 250 ps from its own edges at the mid
       code. Every vote has one sign, the Track code runs to a rail and lock
       times out.
     - high
     - Track leaves through the forwarded clock's 90-degree path (clock select
       held at 90 degrees, replica mux, driver slices). Data lanes take Track
       steps only after Track lock.
     - The logic bench's ``track_one_sided`` case (Track never locks and no
       data code moves). The model prints ``track_lock_code``, 21, 21 and 22
       at typical, slow and fast (model bench, ``build/run/model-CORNER``),
       which no row or test holds near mid. It sits 5 to 6 codes above mid
       (``deskew_centre``). ``make lane-track`` runs the Track lane on
       transistors by hand at typical only (``track_lane_transistor``).
   * - 2
     - Parking the forwarded clock at the TX word boundary freezes the RX
       with every termination on (about 73% of active power), and a half-full
       Valid counter can put the RX back to sleep during the wake preamble.
     - high
     - The TX keeps the clock 8 word clocks after the fourth low word. The RX
       clears its counter on entering and leaving idle and ignores Valid until
       its lanes are on.
     - The logic bench's ``idle_entry_and_wake``, ``idle_three_low_words``,
       ``idle_wake_before_park`` and ``idle_codes_kept`` cases, in which the
       model's RX word clock stops while the forwarded clock is parked. They
       check that the lanes are off before the clock parks and that wake
       returns error-free data. ``idle_ctrl_tb`` tests the block alone.
   * - 3
     - The eye at the sampler is wider than the deskew reach, so a trainer
       that searches for the eye's edges finds none for small skews and
       centres on a clipped window.
     - high
     - In training the last mux of each data lane takes the 90-degree clock
       (``train`` pin of ``tx_slice``) and sends 1010, so the lane's edges
       meet its sampling instants. The trainer locks on the edge.
     - The lane bench runs on the codes that the logic found on the model at
       each corner (CI of 09315fd). The logic bench's ``dead_lane`` cases
       (stuck low, stuck high, random) end in the lane's time-out flag.
       ``training_skews``, which trains lanes with seeded skews, stays in as
       a listed miss, because two lanes run to code 31 (``deskew_centre``).
   * - 4
     - Switched loads on a CMOS buffer step by transistor strength, so the
       step at slow and the range at fast can't both be met.
     - high
     - Each deskew stage drives its switched ``cap_cmim`` units through an
       ``rppd`` resistor, so the step is an RC product. The clock path uses
       the same RC stages at the mid code.
     - The ``deskew`` bench at every corner: largest step 13.7 ps at slow,
       range 214 ps at fast with 4.8 fF units (schematic, CI of 09315fd).
       The fixed plan's targets (15 ps, 200 ps) and the specification's
       (15 ps, 150 ps) are met.
   * - 5
     - Comparator offset in the impedance calibration moves the pull-up by
       about 4 Vos/VDD, 9% at 25 mV, and the fast corner runs out of codes.
     - high
     - Each search runs twice with the comparator inputs swapped and the codes
       are averaged, rounded to the nearest code, with 5 codes spare at each
       end of the range.
     - ``zcal`` bench with the resistor at 297 and 303 ohm and 10 mismatch
       samples at typical: pull-up 29.2 to 31.0 ohm and pull-down 29.0 to
       30.9 ohm (schematic, CI of 09315fd). Slow and fast run outside CI. The
       logic bench's ``calibration_resistor_open`` and
       ``calibration_resistor_shorted`` cases end in ``zcal_fail``.
   * - 6
     - Track steps sized by transistor strength move by 1.32 or 0.76 over
       supply and temperature, so lanes trained apart separate by about 24 ps.
     - medium
     - RC deskew steps, which move only with ``rppd`` and ``cap_cmim``. The
       model uses the deskew table against supply and temperature.
     - The ``drift`` row at code 16: 9.4, 16.1 and 6.8 ps at typical, slow
       and fast (schematic, CI of 09315fd). ``make drift`` adds codes 0 and
       31, whose spans (18.9 and 25.5 ps at typical) are from an earlier
       release and not rerun. The model's margin rows through the ramp and
       the supply step give at least 0.327 UI a side (model, CI of 09315fd).
   * - 7
     - The timing budget halved terms that shift the centre and left out the
       CKP against CKN leg mismatch and the Track residual.
     - medium
     - Budget recomputed on the worse side with both terms (about 0.2 UI
       left). Leg skew held to 12 ps.
     - The ``match`` bench prints the leg skew, 2.8, 2.0 and 2.2 ps at
       typical, slow and fast without mismatch (schematic, CI of 09315fd).
       The model's margin rows decide, at least 0.327 UI a side (model, CI of
       09315fd).
   * - 8
     - The even SR output and the RX divider both move on the CKP edge, so the
       even capture lies inside a flop's setup and hold window at some corner.
     - medium
     - The even stream is retimed by a latch transparent on the CKN phase and
       captured about 500 ps from its transitions.
     - The ``lane`` bench at every corner prints the deserialiser's least
       setup and hold margin, which no row holds: 340 and 265 ps at slow
       (``make lane CORNER=slow``, ``build/run/lane-slow``, schematic), and
       321 and 114 ps over the crossed corners with this release's sampler
       (``build/run/int5-crossed``). Typical and fast are not written down
       for this release.

Second review
-------------

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - 1
     - A Track step from code 7 to 8 under binary LSBs removes seven units in
       the first stage and adds eight in the second at once. An edge between
       the stages meets 15 units or none, up to 84 ps at slow.
     - high
     - The deskew line holds 31 single-unit loads with one enable each, filled
       stage by stage, so a step switches exactly one unit
       (``deskew_stage`` pins ``u0`` to ``u7``, ``rx_data`` pins ``t1`` to
       ``t31``).
     - Fixed in the cells. ``make lane-step`` steps the code from 15 to 16
       and back under PRBS7: 0 errors in 224 bits at slow
       (``build/run/lanevar-step-slow``, schematic, outside CI). Typical and
       fast are not run (``deskew_step_under_data``).
   * - 2
     - A dead lane reading constant 0 balances its early and late votes at
       the first code, and a self-synchronising PRBS checker counts no errors
       on an all-zero stream.
     - high
     - The PRBS check fails on a run of equal bits longer than the pattern
       allows (PRBS7: 7 ones or 6 zeros). The logic bench runs the dead
       lane stuck at 0, stuck at 1 and random, and each must end in its
       time-out flag.
     - Built. ``prbs_check`` counts every run longer than the pattern allows
       (``prbs_check_tb``: stuck at 0 and stuck at 1 give 784 errors in 800
       bits), and the logic bench's dead-lane cases (stuck at 0, stuck at 1,
       random) each end in that lane's time-out flag (``logic`` bench).
   * - 3
     - With no ready output, words presented during the wake token and
       preamble are lost, and a TX that sends data at once while the clock is
       still running loses the first words.
     - medium
     - A ``tx_ready`` output, low from the fourth low Valid word until the
       preamble ends. Words are accepted only while it is high, and the token
       and preamble are always sent.
     - Built. The logic bench's ``idle_entry_and_wake`` case checks that
       ``tx_ready`` falls on the fourth low word and rises after the token and
       preamble, and that no word is lost. ``idle_wake_before_park`` sends
       the token and preamble before the clock parks.
   * - 4
     - Frontend offset and leg mismatch make the even and odd samplers vote
       opposite ways over about 42 ps, so training stops at the near end of
       that window and Track ignores drift inside it.
     - medium
     - The trainer finds the even and odd edge codes separately and averages
       them for each lane. Track votes with one sampler. The model takes
       frontend offset and leg mismatch as inputs.
     - Built. ``eye_trainer`` finds the even and odd edge codes apart and
       averages them, ``track_loop`` votes on the Track lane's even sampler,
       and the model takes the front-end offset (sigma from 16 instances in
       the model bench) and the CKP and CKN legs apart. The logic bench's
       ``training_skews`` case, which would cover it, stays in as a listed
       miss (two lanes run to code 31, ``deskew_centre``). Every other case
       trains all lanes this way on the model.
   * - 5
     - Training uses the 90-degree clock on data and clock alike, so a launch
       error between the 0 and 90-degree paths is invisible to training and
       missing from the timing budget.
     - medium
     - The signed launch error from the match bench at each corner is a
       model input and a term of the timing budget.
     - The ``match`` bench measures the launch error, 14.2, 24.9 and 11.8 ps
       at the worst edge at typical, slow and fast (row ``launch_offset``),
       and prints the training and mission launch errors apart (schematic, CI
       of 09315fd). The model takes one term for each from its own
       characterisation (``launch.txt``).

Third review
------------

These cases come from a reading of the first lane's netlists and runs, and of the
training, Track, calibration and model plan before they were built. The number
is the finding's, with the repair's letter.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9, a
     - A 1010 pattern through the channel at code 16 split fall minus
       rise delay at the sampler input by +81 ps at fs, 1.14 V, 125 C and
       -136 ps at sf, 1.26 V, -40 C. Five RC nodes of one polarity, read
       by inverters whose trip point moves with the NMOS to PMOS skew.
     - high
     - Each deskew stage inverts, so consecutive RC nodes alternate in
       polarity, and a trim loop holds the front end's threshold. The
       clock replica uses the same stages.
     - rise_fall bench at every corner (row rise_fall_split, at most 15
       ps): 2.6, 7.2 and 2.6 ps at typical, slow and fast (schematic, CI of
       09315fd). By hand at the eight crossed corners with this release's
       front end: 0.5 to 7.5 ps at codes 0, 7, 16, 23 and 31 (schematic,
       ``build/run/frontend-new-rise_fall-CORNER``).
   * - 18, a
     - Filling one stage after another leaves a code near 7 or 23 loading
       one polarity more than the other.
     - medium
     - Units are added to the two stages of a pair in turn (stages 1 and
       2 for units 1 to 16, then 3 and 4), and the clock replica's fixed
       loads sit to match.
     - The same rise_fall runs at codes 7 and 23.
   * - b
     - The match bench averaged rise and fall delays, used CKP only and
       drove the RX pads with 50 ps edges and no channel, so it could not
       see finding 9.
     - medium
     - One deck of TX, channel and RX reports data rise and fall against
       CKP and CKN apart, in both launches.
     - match bench at every corner: skew_ps is the worst of the four
       classes, 19.9, 28.3 and 26.1 ps at typical, slow and fast, and 14.5
       to 43.0 ps over 10 typical mismatch samples (schematic, CI of
       09315fd).
   * - c
     - The lane showed 488 ps from a CKP rise to the next CKN rise at
       slow against 500 ps at typical and fast, with CKN between CKP and
       a quiet line in the clock channel.
     - medium
     - The pair sits on the inner lines of a four-line model with a quiet
       line on each side. The routing adds under 0.1 ps. The 488 ps is
       set at the TX, where the CKN rise comes from clk90's falling edge,
       and stays open.
     - The lane prints ck_spacing_ps at every corner: 480 ps at slow
       against 493 ps at typical and fast (schematic, CI of 982c692). Open as
       saulane:spec:ck_spacing in signoff/pending.
   * - 11, d
     - Idle parked CKP high and CKN low, about 5.5 mA (6.5 mW) through
       the 100 ohm differential termination.
     - medium
     - A park pin on the TX clock level latches both legs low, on the
       leg's own select phase so that no runt pulse leaves. The clock
       receiver's front ends stay on.
     - power bench: the parked legs sit 2.3 mV apart and the slice idles
       at 6.6% of active at typical (schematic, ``signoff sim`` of the power
       bench). idle_ctrl drives tx_clock_park in the logic, and the power
       decks take it and rx_lanes_on from an Icarus run of slice_logic
       (benches/power/power_enables, make test-power).
   * - 12, e
     - The sampler's offset missed its row, and the lane's real
       threshold, the front end's trip point against the termination's
       mid-rail, had no mismatch run.
     - medium
     - Attempt 2: the sampler's latch devices have four times the area.
       The front end's trip point gets a 10-sample run, and the model
       bench measures its sigma on 16 instances in one deck.
     - sampler bench: 22.45 mV, mean plus 3 sigma of 20 samples, with
       this release's wider tail (met). frontend bench: -23.2 and +22.1 mV,
       mean and 3 sigma of 10 samples (met). model bench prints
       frontend_sigma_mv, 10.6 mV at typical before the termination-copy
       replica, 7.7 mV pooled over 64 copies with it (hand runs of the front
       end's sixth round). All schematic, CI of 09315fd unless named.
   * - 13, f
     - The lane cost about 8 CPU s a simulated bit and CI took 48
       minutes.
     - medium
     - xtrtol=5 and KLU, reset at 4 ns and a 90 ns run compared from 30
       ns.
     - 7.4, 7.0 and 8.2 CPU s a simulated bit at typical, slow and fast
       (CI of 09315fd, 7 ps steps) against the aim of 4, with sdata, sckp
       and sckn edges within 1.31, 1.55 and 1.32 ps of a 2 ps-step
       reference at typical. Open as lane_cpu; CI takes 3,817 s.
   * - g
     - The power and TX slice benches keyed codes and word timing on the
       supply, and the lane keyed codes on the corner's name.
     - medium
     - Power, match and drift take their codes from
       benches/zcal/calibrate (the logic's search on the transistor
       replica) and their words from flops on clk250. The lane takes
       every code from the logic trained on the model.
     - Every bench at every corner. No bench reads the corner's name.
   * - h
     - The power and drift benches repeated the slice's assembly by hand.
     - low
     - A TX data-lane level and a TX clock level, which the lane, power,
       drift and match benches and the characterisation include.
     - Those benches.
   * - i
     - make plots failed on a fresh machine, because nothing installed
       matplotlib.
     - low
     - make setup installs it with the other packages, and each plot
       target remakes its plot from the run that the plot's title names.
     - .ci/run runs make setup.
   * - 17, j
     - The deskew line reached 178 ps at fast against the 200 ps that the
       skew budget needs, and a saturated Track step was lost when drift
       reversed.
     - medium
     - 4.8 fF units. Each lane keeps its trained code and the Track
       offset apart and clamps only their sum.
     - deskew bench: 214 ps at fast, largest step 13.7 ps at slow
       (schematic). track_loop_tb and the logic bench's track_rail case.
   * - 14
     - The launch mode is slice-wide, so a per-lane PRBS check can't run
       while other lanes still train.
     - high
     - train_seq waits until every lane has balanced or reached its vote
       limit, then one sideband handshake switches the TX, and all lanes
       check PRBS together.
     - Every logic-bench case that trains all lanes on the model passes
       through the barrier. training_skews, with seeded per-lane skews
       across the reach, stays in as a listed miss because two lanes run to
       code 31 (deskew_centre).
   * - 15
     - Idle feeds the Track sampler a constant value, so false votes move
       every data lane.
     - high
     - track_loop's freeze input clears its votes while the lanes are off
       and resumes a few word clocks after.
     - track_loop_tb's freeze case, and the logic bench's idle_codes_kept
       case, which keeps the clock running for 2,000 word clocks with the
       lanes off and finds no code moved.
   * - 16
     - Training and mission launch through different branches, whose
       difference no single term carries.
     - medium
     - The match bench measures both launches, and the model takes one
       term for each.
     - match bench: launch_train_ps 2.6, 6.5 and 2.8 and
       launch_mission_ps -0.3, -1.1 and 0.7 at typical, slow and fast
       (schematic, CI of 09315fd). The timing budget carries the difference
       as its own line.

Trained release
---------------

These cases concern the trained release. Their failing cases come from
transistor runs of the clock path with 18 lanes of clock pins, of the front
end's threshold at the crossed corners and of the lane on PRBS15, from a
synthesis of the logic, and from the figures of the plan's changed sections.
Rows whose fixes are not built say so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Each clock leg ends in one delay_inverter sized for about 20 fF, and
       every bench loads it with one to three lanes. With the sampler,
       deserialiser and divider clock pins of 18 lanes on each leg, the
       pad-to-sampler clock delay grows by 205 ps (CKP) and 195 ps (CKN) at
       typical and by 229 and 141 ps at slow, the clock at the samplers
       swings only 0.16 to 0.88 V at typical, and the legs part by 88 ps at
       slow. Path match, leg skew and the sampler's reset fail, and the
       deskew reach can't take it.
     - high
     - A spine driver on each leg drives the leg's spine from its centre,
       with the 18 clock leaves (delay_inverter cells) on it. Every bench
       that times the clock holds the whole distribution.
     - Built: clock_buffer's four-stage spine driver, the spine in
       ``levels/rx_clock.spice`` and 36 delay_inverter leaves, held whole by
       the lane, match, drift, power and clock characterisation decks. The
       clock bench prints swing, insertion delay, leg skew and the
       near-to-far spread (rows clock_leaf_low, clock_leaf_high,
       clock_leg_skew, clock_spread_move and spine_rc), and the clock_pins
       bench holds the load cell to a lane's pins (row clock_load_charge).
   * - 20
     - The match bench loads the legs with 20 and 15 fF, while the
       sampler's clock input alone is 22 fF. Against one lane's load the
       clock arrives 4.0 ps (CKP) and 7.3 ps (CKN) early at typical, which
       would move the worst mismatch sample of path_match from 43.0 ps to
       about 47 to 50 ps.
     - medium
     - The match bench's legs drive the real rx_back clock pins, inside the
       whole distribution of row 19.
     - ``match.sp`` drives the far lane's own ``rx_back`` inside the whole
       distribution; path_match and clock_leg_mismatch with 10 mismatch
       samples.
   * - 21
     - Every deciding function of the logic is built once for each of 17
       lanes, so it synthesises to about 37,000 cells (28% buffers). The
       stock flow left 12,770 violations after the first detailed-routing
       pass, and setup slack at slow was -2.48 ns after global routing,
       because rx_word enters the trainers unregistered. The constraints
       also give rx_word 2.0 ns, while the gearbox loads it on the falling
       word-clock edge.
     - high
     - rx_word is registered once, one shared eye trainer trains the lanes
       in turn, PRBS checking is shared or narrowed, and one marker compare
       visits the lanes in turn. The constraints take rx_word from its real
       arrival.
     - Built: every lane's word is registered once, and one eye trainer,
       one PRBS checker, one alignment and one Track adder visit the lanes
       in turn (9,414 cells after synthesis, ``make flow``). The flow bench
       runs in the configuration with the gearboxes at their generated
       clocks and prints the six flow rows; the logic bench, the reset test
       and the logic fault run on the new logic.
   * - 22
     - Without mismatch the front end's threshold sits -9.8 mV from mid-rail
       at sf_hot and -2.5 mV at fs_hot. With the 3 sigma of about 32 mV
       pooled over 16 copies, sf_hot reaches about 42 mV against the
       budget's 30 mV line, about 6 ps of margin.
     - medium
     - A replica that tracks the NMOS against PMOS skew at sf, or a larger
       replica, and a run of the frontend bench at the crossed corners.
     - The threshold replica is fed from a copy of the termination at
       sixty times its resistance, and its inverters are four times wider.
       ``make frontend-offset-corners`` runs frontend_offset at the three
       corners and the eight crossed ones: without mismatch -2.2 to +2.4 mV,
       and with three times the sigma pooled over 64 copies at most 27.5 mV
       (ff_hot), hand runs of the front end's sixth round. The frontend row
       with 10 mismatch samples at typical in CI.
   * - 23
     - On PRBS15 at typical (0 errors in 144 bits) a rising edge after a
       9 to 14 UI run of zeros reaches the sampler input 92 to 105 ps after
       the data's mid-point, against 56 ps after a 1 UI run. The least early
       margin falls to 141 ps, the RX-pad eye to 353 mV, and the model's
       eye-height error rises to 12.4%. PRBS7, which the rows use, has no run
       longer than 7 bits.
     - medium
     - The rows keep PRBS7. A make target runs the lane on PRBS15 at each
       corner, and its margins and the model's agreement are recorded in the
       datasheet.
     - ``make lane-prbs15 CORNER=...`` runs the lane on PRBS15 with other
       neighbour seeds and prints the margins at the sampler beside the
       model's; its runs at the three corners are in the datasheet.
   * - 24
     - The records disagreed. The eye plot's title gave 0.92 UI against
       0.892 UI in the rows, the margin plot was drawn without front-end
       offset, the README and the datasheet differed on energy, clock
       spacing, rise and fall split, front-end offset and the TX fall edge,
       this table still marked built parts as not built, README rows named
       configurations that the release does not hold, and ``run_lane
       --deck`` wrote over a codes file that you gave it.
     - medium
     - ``tools/results_tables.py`` writes the results tables of the README
       and the datasheet from the values of one signoff run and
       ``doc/results_extra.toml``, and names the run. ``make plots``
       remakes every plot from the run that its title names, with its limits
       drawn.
     - ``tools/test_results_tables`` in ``make test``: a small committed
       values file against expected tables, a swapped pair of corners, and
       garbled or incomplete values and missing markers, which must fail.
       The channel, eye and margin plots are remade from the runs that their
       titles name (``build/run/channel``, ``build/run/lane-slow``,
       ``build/run/model-CORNER``), and the layout plot from the built GDS
       (``make plot-layout``). The lane takes given codes with
       ``CODES=file``, checked by ``read_codes`` (``benches/lane/test_tools``).
   * - 25
     - A spine driver that loads the last RC node like the data path's
       reader and drives about 0.8 pF needs about three tapered stages, so
       the clock path has about five gates after the RC replica against the
       data path's two. At about 22 ps a gate that is about 65 ps of static
       offset, over the 50 ps path-match limit, and about 29 ps of unmatched
       drift over the supply and temperature range, over the 25 ps stretch
       row.
     - high
     - The data path carries a stage-for-stage copy of the spine taper (the
       same count, polarity and stage efforts, with scaled dummy loads) ahead
       of its delay_inverter.
     - ``cells/data_taper.spice`` in every data path, its dummies sized
       so that each of its stages follows its twin; path_match and drift on
       the whole distribution.
   * - 26
     - Each lane's rx_divider has no reset and its gearbox divides again, so
       after power-up a lane's word can change 4 to 11 ns after the slice
       word clock's rising edge, and at 8 ns it changes on the capturing
       edge. Bit slip can't mend a capture-timing fault, and neither the
       flow's constraints nor the model, which feeds rx_word with no
       gearbox phase, can see it.
     - high
     - Every lane's divider, deserialiser and gearbox start in one state
       (one slice divider on the CKP spine, or per-lane dividers with a
       common reset released while the clock is parked). The flow defines the
       word clock as a generated clock of the CKP divider, with the
       gearboxes in it.
     - ``rx_divider`` has a reset, released while the forwarded clock is
       parked. The back_start bench starts the two far lanes' back ends in
       opposite divider states (row back_start_bits), and
       ``rx_back_divider_start.sp`` starts one divider from each of its four
       states. The gearboxes' common reset is the logic's.
   * - 27
     - With about 5 ps of spine RC end to end and the Track lane's leaf at
       the near end, the metal's temperature coefficient (about +0.35%/K
       assumed) moves the near-to-far spread by about 3.2 ps over -40 to
       125 C, past its 3 ps budget line before the far leaf's slower edge is
       counted.
     - medium
     - The spine is driven from its centre, with its RC under 2 ps from the
       centre to either end.
     - The spine is TopMetal1 driven between lanes 8 and 9; the clock
       bench's spine_rc and clock_spread_move rows.
   * - 28
     - The timing budget's first-cut lines left 63 ps against the 75 ps
       that 0.15 UI needs.
     - medium
     - The training against mission launch line and the rise and fall split
       take their measured values (7.6 ps at slow, and at most 7.5 ps over
       eleven corners), which leaves about 85 ps. The model's margin rows
       decide, and a rise of either term past its line is a fault.
     - The match bench's training and mission launch errors at each corner
       and the rise_fall_split row (schematic, CI of f998479), which the
       datasheet's budget lists beside the mission split of the match bench
       (24.6, 30.6 and 13.8 ps, over its 7.5 ps line) and the legs'
       mismatch across its samples (up to 32.1 ps, over its 12.5 ps line).
       The model's margin rows, at least 0.352 UI a side (model, CI of
       f998479). No check compares the terms with their lines.

Clock-distribution release
--------------------------

These cases come from a reading of the release with the whole clock
distribution, the drawn cells and the lean logic, with runs of the benches it
doubted, and from a reading of the changed plan (findings 43 to 48). Rows
whose fixes are not built say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The clock pads' common mode is not terminated, so each single-ended
       clock front end trips off its own pad's crossing and multiplies the
       TX's edge imbalance by 2.2 to 2.6.
     - high
     - Each clock pad is terminated as a data pad is, with 50 ohm of rsil to a
       centre tap that two 40 kohm rppd legs hold at mid-rail and 9.6 pF of MIM
       holds to ground, so the pair sees 100 ohm differential and each leg 50
       ohm to AC ground (``cells/clock_receiver.spice``). Without mismatch at
       typical, on the old match bench references and before the clock gate,
       path_match read 10.5 ps with the centre tap against 19.6 ps with the
       floating termination (schematic, ``build/run/fe-match-typical`` and
       ``build/run/cpu-match-treeB``).
     - path_match in CI with its 10 samples, and ``clock_wake_edges`` for the
       tap's recovery after a park.
   * - 30
     - The front end takes about 190 ps, moves 0.25 ps a mV with the pad's
       starting level and has about 7.7 mV of threshold sigma, 11 of the
       path's 21 ps rms of split spread.
     - high
     - The front end is two inverters. The pad drives a 6 um by 0.2 um NMOS and
       a 17.4 um by 0.15 um PMOS directly, and the threshold replica loop with
       its 2.9 pF capacitor is gone. At typical it takes 94.7 ps (rise) and
       97.1 ps (fall) into the first deskew stage and moves 0.139 ps a mV with
       the pad's level (schematic, ``build/run/fe-timing2-typical``). No
       per-lane offset trim is built (finding 46).
     - frontend_delay, frontend_split and frontend_level (own rows on the
       frontend_timing bench), frontend_offset with the planted fault
       ``frontend_half_pmos.patch``, rise_fall_split and path_match.
   * - 31
     - path_match was called unmet after three attempts while its two largest
       terms sat in the RX's own input stage.
     - high
     - Findings 29, 30, 32 and 43 are built, and path_match is met: 5.9 to
       15.9 ps over the 10 samples at typical and 11.0, 16.7 and 5.9 ps
       without mismatch at typical, slow and fast (CI of a94387f), with no
       common clock shift. Its four attempts have entries with runs
       (doc/design_notes.rst, Path match).
     - path_match in CI with its 10 samples.
   * - 32
     - The match bench times data from its pad at VDD/2 and the clock from
       the pair's differential crossing, over a window of 13 edges.
     - medium
     - Built. The RX data pad and each clock leg are timed from their own
       crossing of the undriven data pad's mid-rail, which an operating point
       on the same mismatch sample sets. The window is 27 bits of PRBS7 from
       word 44, balanced to 4 edges in each of the four classes, and every
       class prints its spread and rms. A whole PRBS7 period costs 2.6 times
       the CPU of the old deck (1,155.2 against 443.6 CPU s at typical, load 5
       to 10 on 8 cores, ``build/run/matchref-new127-typical`` and
       ``matchref-base-typical``) and is not in CI.
     - The match bench's figures, and ``benches/match/test_figures`` in
       ``make test``. ``MATCH_WINDOW_BITS=127`` runs the whole period by hand.
   * - 33
     - The model's late margin at the sampler is 42 to 74 ps above the lane's
       on the bits that CKP samples, because even bits leave the TX about 25
       ps short.
     - high
     - Not built yet.
     - ``model_sampler_late`` in ``signoff/pending``.
   * - 34
     - Nothing holds the CKP-to-CKN spacing (480 ps at slow), and the leg-
       skew row sees identical legs.
     - high
     - The ck_spacing row is built: CKP rise to the next CKN rise at the
       samplers within 12.5 ps of 500 ps, mean and 3 sigma of the match bench's
       10 samples. It misses at slow, -22.2 ps without mismatch against -9.5 ps
       at typical (schematic with the cells before this release's front end,
       ``build/run/matchref-new27-slow`` and ``matchref-new27-typical``). The
       trim of one leg from both-direction codes is not built.
     - ck_spacing in CI, pending as ``saulane:spec:ck_spacing``.
   * - 35
     - The dividers start together only if the clock is parked.
     - high
     - The first stage of each spine driver is a NAND2 on the clock enable,
       which holds both spines and every lane's clock pins low until it opens
       after the dividers' resets. back_start also starts the lanes under a
       running clock, with lane 17's reset released 50 ps after lane 0's. The
       bench opens the gate at a fixed time in the CKP leg's low half. The
       logic that retimes the enable on the ungated clock is not built.
     - back_start_bits, the worse of the parked and running starts (0 bits at
       typical, schematic, ``build/run/clockgate-head-back_start``), and
       ``benches/clock/test_back_start_worst`` in ``make test``.
   * - 36
     - Supply noise reaches a 1.5 ns clock path that the data does not share.
     - medium
     - Not built yet.
     - ``budget_terms_unmeasured`` in ``signoff/pending``.
   * - 37
     - The TX word clock is timed on the divider's wrong edge, so the TX word
       path has about 1.9 ns where the flow credits 4 ns.
     - high
     - Not built yet.
     - The flow's setup and hold rows.
   * - 38
     - The link reports trained on wrong data under the vote-sign fault.
     - high
     - Not built yet.
     - logic_failures.
   * - 39
     - rx_clk is not a clock of the constraints, one reset feeds four
       domains, and two time-outs share a count.
     - medium
     - Not built yet.
     - The flow's rows.
   * - 40
     - The drawn cells' neighbours lost their wire estimates, and delay_match
       and sampler_offset sit inside their sampling error.
     - medium
     - ``rx_back`` has wire estimates again, 2 fF on each sampler output and 6
       fF on each latch output. delay_match takes each sample's larger edge
       magnitude over 30 samples, and the data path's dummy gate is 7 um, which
       puts both data edges within 1.6 ps of the clock leaf at every corner
       without mismatch. The sampler's reference switch is 16 um, which took
       about 1 mV of its systematic offset. The layout plot shows the sampler's
       core and its input pair with scale bars. The kickback part of the
       sampler's offset, about 4 mV through the bench's 50 ohm source, is not
       mended.
     - delay_match and sampler_offset in their configurations
       (``build/run/backcells-signoff-delay_inverter`` and
       ``backcells-signoff-sampler``, extracted layout), and the delay
       measure's cases in ``make test-layout``.
   * - 41
     - The records disagreed: design notes out of place, attempts without
       entries, datasheet figures unlike the README's, pending rows older
       than the tables, and no values file behind the tables.
     - medium
     - The run's values file is kept in ``doc/results_values.csv`` with the
       bench logs' figures in ``doc/results_printed.csv``, the README's and
       datasheet's tables and the datasheet's quoted figures and open items
       are written from them and ``signoff/pending``, the pending rows are
       restated from CI of 9a3853f, and the design notes have one heading per
       subject and one entry per attempt.
     - ``make test-tables`` (the generator's byte-for-byte test on the kept
       values) and ``make test-docs``.
   * - 42
     - CI took 6,138 s against the 7,200 s cut, and 5,140 s with the locked
       rows reordered.
     - high
     - The longest benches start first, each bench prints its CPU and has a
       budget, the lane, match, drift, sampler, power, zcal, back_start and
       frontend decks simulate less, and the clock leg fault runs on its own
       short bench. CI of 9a3853f took 2,034 s on 8 cores.
     - CI's wall time and the per-bench CPU table in the README.
   * - 43
     - A clock gate after the clock front ends adds a stage that the data
       path lacks.
     - high
     - The gate is the first stage of each spine driver, a NAND2 in place of
       the inverter, and the data path's ``data_taper`` carries the same NAND2
       with its enable tied on, so both paths have the stage. It adds about 2.6
       ps to each path at typical. The CKP and CKN spines run 10 um apart, and
       their coupling adds about 2 ps to the clock path alone, which the data
       path's copy does not carry (schematic,
       ``build/run/clockgate-after-match``).
     - path_match and drift in CI.
   * - 44
     - A spacing trim from one pattern's edge codes measures the split and
       offsets as spacing.
     - high
     - No spacing trim is built. The spacing is judged directly by the
       ck_spacing row (finding 34).
     - ck_spacing.
   * - 45
     - The changed budget fell short and counted the leg mismatch twice.
     - medium
     - The datasheet's budget takes the plan's corrected lines.
     - The model's margin rows; ``sampler_aperture_budget`` and
       ``budget_terms_unmeasured`` in ``signoff/pending``.
   * - 46
     - The offset trim has no mid-rail to find in training.
     - high
     - No offset trim is built. The untrimmed trip point, mean and 3 sigma of
       10 samples, spans -3.6 to +7.0, -2.3 to +7.9 and -6.0 to +5.6 mV at
       typical, slow and fast, inside the budget's 10 mV line. At the crossed
       corners the trip point without mismatch moves up to +32.8 mV (sf_hot)
       and -20.4 mV (fs_cold) from mid-rail, which is open.
     - frontend_offset (schematic, ``signoff sim`` at each corner). The crossed
       corners have hand runs alone (``build/run/xc-DECK-CORNER``).
   * - 47
     - Wake starts with the clock termination's tap at the park level.
     - medium
     - The TX runs the clock for one quiet word before the wake token, also for
       a request on the last hold word, and the RX ignores Valid on that word.
       Wake takes 11 word clocks on the model. After a restart the tap comes
       within 2 mV of its running level in 9.0, 9.5 and 8.6 ns at typical, slow
       and fast, and from one word after the restart every clock edge is within
       1.2 ps of steady state (schematic, ``build/run/clock-wake-CORNER``). No
       transistor run wakes the clock receiver with the Valid lane.
     - ``clock_wake_edges`` (own row), the clock-word cases of ``idle_ctrl_tb``
       and the logic bench's ``idle_entry_and_wake``, and ``wake_stretch`` and
       ``clock_restart_model`` in ``signoff/pending``.
   * - 48
     - The CPU target did not add up: 15,000 CPU s can't fit a 30-minute CI
       at the last release's packing.
     - medium
     - CI is held within 60 minutes on 8 cores, the benches within 20,000
       core-seconds and each to a budget (17,960 in all), and the 30-minute
       aim stays the specification's.
     - CI's wall time and the README's per-bench CPU table; ``ci_time`` in
       ``signoff/pending``.
   * - 49
     - The model misses long-run history and the even bits' width at every
       corner.
     - high
     - Not built yet.
     - ``model_sampler_late`` in ``signoff/pending``.
   * - 50
     - The drift rows named no conditions, and the idle figure carried a 4 mW
       Track estimate.
     - low
     - Both tables name code 16, the 11001100 word and quiet neighbours; the
       estimate is withdrawn.
     - ``drift_traffic`` and ``track_idle_power`` in ``signoff/pending``.
   * - 51
     - The deskew step reached 15.3 ps at ss, 1.14 V and -40 C.
     - medium
     - Unit widths graded in the code's order: 13.9 ps there, range kept.
     - ``deskew_step_cold`` (own row).
   * - 52
     - At ss, 1.14 V and -40 C the fixed clock-gate opening missed the CKP
       leg's low half, and back_start's running case failed.
     - medium
     - ``clock_gate_sync`` opens the gate on the CKP front end's rise; the
       logic releases the dividers' reset before it requests the gate.
     - ``back_start_bits`` and the logic bench's ``slice_back_start``.
