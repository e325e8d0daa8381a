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
     - The ``deskew`` bench at every corner: largest step 11.9 ps at slow,
       range 178 ps at fast (schematic). The plan's own targets (12 ps, 220 ps)
       are missed on range, the specification's (15 ps, 150 ps) are met.
   * - 5
     - Comparator offset in the impedance calibration moves the pull-up by
       about 4 Vos/VDD, 9% at 25 mV, and the fast corner runs out of codes.
     - high
     - Each search runs twice with the comparator inputs swapped and the codes
       are averaged, rounded to the nearest code, with 5 codes spare at each
       end of the range.
     - ``zcal`` bench with 10 mismatch samples and a logic case where
       calibration can't succeed. Not built yet (``zcal``, ``zcal_replica``,
       ``logic``).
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
     - Not built yet (``logic``).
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
     - Not built yet (``logic``, ``model``).
   * - 5
     - Training uses the 90-degree clock on data and clock alike, so a launch
       error between the 0 and 90-degree paths is invisible to training and
       missing from the timing budget.
     - medium
     - The signed launch error from the match bench at each corner is a
       model input and a term of the timing budget.
     - The ``match`` bench measures the launch error (13.3 ps at the worst
       edge at typical, schematic). Passing it to the model is not built yet
       (``launch_error_model``).
