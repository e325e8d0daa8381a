Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
The first table holds the eight faults that review found, the second the five
cases found by a later reading of the plan. Each row gives the failing case,
its severity, the fix and the run that covers it. Where that run belongs to a
part that is not built yet, the part stands in ``signoff/pending`` under the
key given, and the row says so.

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
     - Logic-bench case with one-sided votes and the model's Track lock code.
       Not built yet (``logic``, ``model``).
   * - 2
     - Parking the forwarded clock at the TX word boundary freezes the RX
       with every termination on (about 73% of active power), and a half-full
       Valid counter can put the RX back to sleep during the wake preamble.
     - high
     - The TX keeps the clock 8 word clocks after the fourth low word. The RX
       clears its counter on entering and leaving idle and ignores Valid until
       its lanes are on.
     - Logic-bench and model idle cases with the RX word clock taken from the
       forwarded clock. Not built yet (``logic``, ``model``).
   * - 3
     - The eye at the sampler is wider than the deskew reach, so a trainer
       that searches for the eye's edges finds none for small skews and
       centres on a clipped window.
     - high
     - In training the last mux of each data lane takes the 90-degree clock
       (``train`` pin of ``tx_slice``) and sends 1010, so the lane's edges
       meet its sampling instants. The trainer locks on the edge.
     - The ``train`` path is in the lane deck. The logic-bench training cases
       and the lane run with model-found codes are not built yet (``logic``,
       ``model``).
   * - 4
     - Switched loads on a CMOS buffer step by transistor strength, so the
       step at slow and the range at fast can't both be met.
     - high
     - Each deskew stage drives its switched ``cap_cmim`` units through an
       ``rppd`` resistor, so the step is an RC product. The clock path uses
       the same RC stages at the mid code.
     - The ``deskew`` bench at every corner: largest step 13.7 ps at slow,
       range 214 ps at fast with the second round's 4.8 fF units (schematic).
       The fixed plan's targets (15 ps, 200 ps) and the specification's
       (15 ps, 150 ps) are met.
   * - 5
     - Comparator offset in the impedance calibration moves the pull-up by
       about 4 Vos/VDD, 9% at 25 mV, and the fast corner runs out of codes.
     - high
     - Each search runs twice with the comparator inputs swapped and the codes
       are averaged, rounded to the nearest code, with 5 codes spare at each
       end of the range.
     - ``zcal`` bench with 10 mismatch samples at typical: pull-up 29.2 to
       31.0 ohm and pull-down 29.0 to 30.9 ohm (schematic). The logic bench's
       ``calibration_resistor_open`` and ``calibration_resistor_shorted`` cases
       end in ``zcal_fail``.
   * - 6
     - Track steps sized by transistor strength move by 1.32 or 0.76 over
       supply and temperature, so lanes trained apart separate by about 24 ps.
     - medium
     - RC deskew steps, which move only with ``rppd`` and ``cap_cmim``. The
       model uses the deskew table against supply and temperature.
     - The ``drift`` bench at codes 0, 16 and 31 (``make drift``): spans of
       18.9, 7.5 and 25.5 ps at typical (schematic). The model margin rows
       are not built yet (``model``).
   * - 7
     - The timing budget halved terms that shift the centre and left out the
       CKP against CKN leg mismatch and the Track residual.
     - medium
     - Budget recomputed on the worse side with both terms (about 0.2 UI
       left). Leg skew held to 12 ps.
     - The ``match`` bench prints the leg skew (1.9 ps at typical,
       schematic, no mismatch). The model margin rows are not built yet
       (``model``).
   * - 8
     - The even SR output and the RX divider both move on the CKP edge, so the
       even capture lies inside a flop's setup and hold window at some corner.
     - medium
     - The even stream is retimed by a latch transparent on the CKN phase and
       captured about 500 ps from its transitions.
     - The ``lane`` bench at every corner prints the deserialiser's least
       setup and hold margin: 371 and 158 ps at typical, 329 and 241 ps at
       slow (schematic, ``make lane``).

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
     - Fixed in the cells. The transistor run that steps the code both ways
       under PRBS data is not built yet (``deskew_step_under_data``).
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
     - Not built yet (``logic``, ``model``).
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
       the model bench) and the CKP and CKN legs apart. Covered by the logic
       bench's ``training_skews`` case and the ``model`` bench.
   * - 5
     - Training uses the 90-degree clock on data and clock alike, so a launch
       error between the 0 and 90-degree paths is invisible to training and
       missing from the timing budget.
     - medium
     - The signed launch error from the match bench at each corner is a
       model input and a term of the timing budget.
     - The ``match`` bench measures the launch error (13.3 ps at the worst
       edge at typical, schematic). The match bench now prints the training
       and mission launch errors apart, and the model takes one term for each
       from its own characterisation (``launch.txt``).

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
       ps). By hand at sf_cold, sf_hot, fs_cold, fs_hot and the other
       crossed corners: -5.3 to +4.5 ps at codes 0, 7, 16, 23 and 31
       (schematic, rise_fall.sp).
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
     - The lane prints ck_spacing_ps at every corner. Open as
       ck_spacing_slow in signoff/pending.
   * - 11, d
     - Idle parked CKP high and CKN low, about 5.5 mA (6.5 mW) through
       the 100 ohm differential termination.
     - medium
     - A park pin on the TX clock level latches both legs low, on the
       leg's own select phase so that no runt pulse leaves. The clock
       receiver's front ends stay on.
     - power bench: clock TX in idle 0.72 mW against 6.97 mW, slice idle
       6.4% of active at typical (schematic). The logic that drives the
       pin is not built (idle_wake).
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
       frontend_sigma_mv, 10.6 mV at typical (frontend_spread). All
       schematic, CI of 09315fd.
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
       target remakes its plot from the run the README names.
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
     - The logic bench's training_skews case with seeded per-lane skews
       across the reach.
   * - 15
     - Idle feeds the Track sampler a constant value, so false votes move
       every data lane.
     - high
     - track_loop's freeze input clears its votes while the lanes are off
       and resumes a few word clocks after.
     - track_loop_tb's freeze case. The idle cases of the logic bench and
       the model wait for idle_ctrl (idle_wake).
   * - 16
     - Training and mission launch through different branches, whose
       difference no single term carries.
     - medium
     - The match bench measures both launches, and the model takes one
       term for each.
     - match bench: launch_train_ps 2.9, 5.6, 3.1 and launch_mission_ps
       -0.3, -0.4, 0.6 at typical, slow and fast (schematic).
