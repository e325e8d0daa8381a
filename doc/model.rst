Slice model
===========

The model runs one slice bit by bit: 16 data lanes, Valid and Track, each with
two neighbours of its own, around the Verilated ``slice_logic``. Every analog
figure comes from block tables that ``benches/model/characterise`` writes from
transistor runs at the corner being modelled. The logic sees exactly the ports
it has on silicon, one word clock (8 ns) at a time, and sets every code itself.
Every figure it prints is a model figure, and every error rate an estimate.

You build it with ``make model``, which leaves ``build/model/saulane_model``
and the logic bench ``build/model/logic_bench``. ``make test-model`` runs the
unit tests.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - Result
   * - ``saulane_model run --tables DIR --seed N``
     - Calibration, eye training, Track lock, word alignment and mission, then
       mission PRBS15 with Track through the temperature ramp and the supply
       step. Prints the codes, the margins and the error-rate estimate.
   * - ``saulane_model margins --tables DIR --bits F --nb1 F --nb2 F --ui S --from S --code N --pu-code N --pd-code N``
     - Sampler margins of the given bits at fixed codes, supply (``--vdd``)
       and temperature (``--temp``), for comparison with the transistor
       lane. Every victim edge takes the signal chain below with no jitter,
       noise or front-end offset, and the instants are placed against the
       data as the mission launch places them. ``--ckp-bit`` gives the parity
       of the bits that the CKP leg samples (0 unless given). It prints the
       least early and late margin of the crossings at the sampler input
       against the clock crossings (``sampler_early_ps``,
       ``sampler_late_ps``) and of the decision points that ``run`` measures
       (``decision_early_ps``, ``decision_late_ps``), over the instants
       between ``--from`` and ``--to``.
   * - ``saulane_model calibrate --tables DIR``
     - The logic's impedance calibration alone. Prints ``pu_code`` and
       ``pd_code`` and exits non-zero if calibration fails.
   * - ``saulane_model padeye --tables DIR --bits F --nb1 F --nb2 F --ui S --from S``
     - RX-pad eye height and width for the given victim and neighbour bits (one
       0 or 1 a line), measured by the eye code of ``meas/src/eye.cpp``, for
       comparison with the transistor lane. ``--delay``, ``--nb1-delay`` and
       ``--nb2-delay`` place bit 0 of each line in time, and ``--level`` sets
       the crossing level (the swing's middle unless given).

``run`` also takes ``--vdd`` and ``--temp`` for the starting supply and
temperature (1.2 V and 25 C unless given), ``--ramp-words`` for the length of
the ramp, and ``--jitter`` and ``--noise`` to change the random terms below.
With ``--codes FILE`` it also writes ``pu_code``, ``pd_code`` and lane 0's
``deskew_code`` after training, in the form that the transistor lane reads.
With ``--trace FILE`` it writes a header line and then a line whenever the
sequencer state (status register 0x01), the lane that the eye trainer or PRBS
checker is on (0x0B), the impedance codes or a lane's deskew code changes, from
reset until 512 word clocks into mission, reading the two registers on
alternate word clocks so that each can lag by up to two word clocks and no
printed figure changes (``tools/plot_training.py`` draws it).
``calibrate`` takes ``--zq`` to change the off-chip resistor.

After the mission run, ``run`` sends four low Valid words and lets the slice
idle for ``--idle-words`` word clocks (20,000 unless given). While it is parked
the temperature moves by 50 C and the supply by 5% of 1.2 V, both before the
wake. Valid then rises again, and the model prints ``wake_word_clocks``, the
word clocks from the wake request to the first right data word, with
``idle_codes_changed`` (codes that moved across the idle) and the bit errors
counted after the wake. A parked word clock is never sampled, so the RX word
clock skips it, and a lane whose front end is off reads a constant 0. With
``--idle-words 0`` the run ends after the mission figures, with no idle and no
wake.

Signal chain
------------

Times are in seconds, with the UI :math:`T` = 500 ps. Each lane's bit
:math:`n` is launched at

.. math::

   t_n = nT + s_\mathrm{lane} + e_\mathrm{mode} + j_n

where :math:`s_\mathrm{lane}` is the lane's package skew and :math:`j_n` the
random jitter. In mission mode :math:`e = -e_\mathrm{mission}`; in training
mode the data leave with the clock edges, so :math:`e = T/2 - e_\mathrm{train}`.
Both errors come from ``launch.txt``. The Track lane always takes the training
launch. A training error of 125 ps or more in magnitude is read as measured
against the mission's 250 ps offset and is reduced modulo one UI first.

The RX-pad voltage is the sum of the edge responses of ``edges.txt``. Each
victim step is normalised so that a rise always ends on the long-high level
:math:`V_H` and a fall on the long-low level :math:`V_L`:

.. math::

   V(t) = V_\mathrm{base} + \Delta V \sum_k \pm\, r_\pm(t - t_k)
          + \sum_{\mathrm{neighbours}} \sum_k x_\pm(t - t_k)

Each crosstalk response :math:`x_\pm` is measured from the quiet victim of its
own case and is zero before its edge. Past the end of the table a neighbour's
rise counts as the level shift
:math:`x_L = \tfrac{1}{2}\left[x_+(t_\mathrm{end}) - x_-(t_\mathrm{end})\right]`
and a fall as :math:`-x_L`, and :math:`x_L` is also added while a neighbour is
held high. A neighbour that rises and falls again therefore leaves the victim
exactly where it was, however long the run. The model refuses an
``edges.txt`` whose crosstalk starts more than 0.1 mV from zero, or whose rise
and fall end more than 0.1 mV from cancelling, because either would add a step
for every neighbour edge. ``char_edges.sp`` stops in the same way when an RX pad
moves by more than 50 uV before the first edge reaches it, which is how an
operating point off its DC solution shows. An edge older than the table's
length is folded into the base level.

The driver's impedance moves the levels about mid-rail. The high level scales
with the pull-up and the low level with the pull-down impedance :math:`R` from
``zcal.txt`` at the logic's codes:

.. math::

   k(R) = \frac{30 + 80}{R + 80}

This is a simplification. ``edges.txt`` is made at 30 ohm, and the 80 ohm
stands for the 50 ohm termination plus the line's DC resistance. The edge
shape itself is not changed.

The front end switches where :math:`V(t)` crosses
:math:`(V_H + V_L)/2 + v_\mathrm{lane} + v_n`, with the lane's seeded offset
:math:`v_\mathrm{lane}` (Gaussian, ``frontend_offset_sigma_v``) and the noise
:math:`v_n`. Each transition gets one crossing, searched within half a UI of
its isolated delay; a runt that never crosses leaves the output where it was.
While ``rx_lanes_on`` is low the output is constant.

A pad crossing at :math:`t_p` reaches the sampler input at

.. math::

   x = t_p + d_{\mathrm{rise|fall}}(\mathrm{code}, V_{DD}, T_j)
         \pm V_\mathrm{os} / S_\mathrm{edge}

with the delay of ``rx_delay.txt`` at the lane's current code, interpolated
bilinearly over supply and temperature, and the sampler offset
:math:`V_\mathrm{os}` turned into time by ``edge_rate_v_per_s``. A positive
offset makes a rising crossing later and a falling one earlier.

``rx_delay.txt`` is measured on ``char_rx``'s pulse (1.05 ns high in every
3.8 ns), so its edges follow settled runs. An edge that follows a short run
starts nearer mid-rail and passes the front end sooner: at typical a rising
edge under 1010 is about 27 ps faster. ``rx_history.txt`` gives the 1010 delay
less the pulse delay, :math:`h_\mathrm{rise|fall}`, at code 16 and the corner's
own supply and temperature (``char_history.sp``). The model reads the pad's
fraction of the swing half a UI before the crossing, :math:`p`, and adds

.. math::

   w\,h_\mathrm{rise|fall}, \qquad
   w = \mathrm{clamp}\!\left(\frac{p - p_\mathrm{pulse}}{p_\mathrm{1010} - p_\mathrm{pulse}}, 0, 1\right)

to :math:`x`, where :math:`p_\mathrm{pulse}` and :math:`p_\mathrm{1010}` are the
same fraction for the two characterisation patterns, found once on the pad
response itself. For a fall, :math:`p` is counted down from the high level.
The term is taken as independent of the code.

The forwarded clock is launched 250 ps after the mission data. Its RX-pad
crossing is the mean of the isolated rise and fall delays of ``edges.txt``, and
the sampling instant of bit :math:`m` is

.. math::

   s_m = mT + T/2 + \tfrac{1}{2}(d_{r,\mathrm{pad}} + d_{f,\mathrm{pad}})
         + d_\mathrm{CKP|CKN}(V_{DD}, T_j)

with the CKP leg for even and the CKN leg for odd bits, from
``clock_delay.txt``. The sampler still takes a new level that reaches its input
up to its flip delay after the clock crossing (``flip_rise_s`` or
``flip_fall_s`` of ``sampler.txt``, 26 to 67 ps from fast to slow), so each
crossing is placed that much earlier, :math:`x' = x - f_\mathrm{rise|fall}`,
before it is sampled. The decision is the data level at :math:`s_m`. A crossing
within half the aperture of :math:`s_m` counts as an error in the model's own
compare (an aperture hit), but the decision is left as it is, so that training
and Track vote on the data as it arrives.

The decisions are packed into 16-bit words with bit 0 first in time. Each
lane starts its words an even, seeded number of bits late (0 to 14), so that
even bits always come from the CKP sampler, and the logic's ``rx_slip`` takes
the word that many bits earlier. The logic sees a word three word clocks after
its bits were launched.

Calibration
-----------

The comparator reads 1 when its positive input is above the other plus its
offset. With ``zcal_swap`` low the positive input is the replica node and the
other is :math:`V_{DD}/2`; with it high the two are exchanged. The replica node
is

.. math::

   V_\mathrm{pu} = V_{DD} \frac{R_{zq}}{R_{zq} + R_\mathrm{rep,pu}}, \qquad
   V_\mathrm{pd} = V_{DD} \frac{R_\mathrm{rep,pd}}{R_\mathrm{rep,pu} + R_\mathrm{rep,pd}}

in the pull-up and pull-down phase, with the replica legs of ``zcal.txt`` at
the logic's codes. An open resistor holds the node at :math:`V_{DD}` and a
shorted one at 0.

Supply and temperature
----------------------

``run`` trains at the starting supply and temperature. It then ramps the
junction temperature by 100 C over 125,000 word clocks (1 ms of link time),
upwards unless that would pass 125 C, and steps the supply by 60 mV (5% of
1.2 V) halfway through the ramp, downwards from 1.2 V and towards 1.2 V from
either end of the range. Every delay and impedance follows its table word clock
by word clock. ``edges.txt`` is taken at the corner's own supply and
temperature throughout.

``characterise --corner-only`` measures the data and clock paths at the
corner's own supply and temperature alone, so ``rx_delay.txt`` holds 32 rows
and ``clock_delay.txt`` one. A table with one supply or one temperature is
answered at that value only, and the model stops with an error when it is asked
for any other. Such tables therefore serve only a run that never leaves its
starting point, that is ``run --ramp-words 0 --idle-words 0`` and ``margins``
at the same supply and temperature, as the lane bench uses them.

Random terms
------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Value
     - Drawn
   * - Jitter of each data edge against the clock
     - 2 ps rms
     - Gaussian, each edge
   * - Noise at the front end's threshold
     - 2 mV rms
     - Gaussian, each crossing
   * - Front-end offset
     - ``frontend_offset_sigma_v``
     - Gaussian, each lane
   * - Package skew
     - within plus or minus 20 ps
     - uniform, each lane
   * - Calibration comparator offset
     - plus or minus 25 mV
     - sign seeded
   * - Off-chip resistor
     - 300 ohm within 1%
     - uniform
   * - Neighbour data
     - random bits
     - each neighbour its own stream

Every draw comes from one seed (``--seed``), so a run repeats exactly. The
sideband between ``sb_req`` and ``tx_mission_req``, and between
``tx_mission_ack`` and ``sb_ack``, is 3 word clocks each way.

Margins and the error-rate estimate
-----------------------------------

A crossing opens the eye of bit :math:`n` and closes the eye of bit
:math:`n-1`. A lane's early margin is the least of :math:`s_n - x'`, and its
late margin the least of :math:`x' - s_{n-1}`, so a sampler that takes a
neighbouring bit gives a negative margin. Both are taken over the whole ramp on
mission data, with each lane's own crossings against its own instants, and
include the jitter and noise drawn in the run. ``margin_early_ui`` and
``margin_late_ui`` are the worst over the 16 data lanes. Valid has no
crossings to measure in mission mode.

The estimate is the Gaussian tail of those margins,

.. math::

   \mathrm{BER}_\mathrm{est} = \tfrac{1}{2}\left[Q(m_e/\sigma) + Q(m_l/\sigma)\right],
   \qquad \sigma = \sqrt{\sigma_j^2 + (\sigma_n / S_\mathrm{pad})^2}

with :math:`S_\mathrm{pad}` the slower mid-rail slope of the isolated edges.
Because the margins already hold the drawn jitter, the estimate counts the
random terms twice and leans high. It is printed as a number even where it
lies far below what a double can hold.

Output of ``run``
-----------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``trained``, ``training_word_clocks``
     - 1 once the sequencer reached mission mode, and the word clocks from reset
   * - ``pu_code``, ``pd_code``
     - impedance codes found by the logic
   * - ``lane_N_code``
     - each data lane's code when training ended, Track offset included
   * - ``track_lock_code``
     - the Track lane's code when Track lock was declared
   * - ``margin_early_ui``, ``margin_late_ui``
     - worst margins over the run, in UI; ``lane_N_margin_*`` per lane
   * - ``error_rate_estimate``
     - the estimate above, with ``jitter_rms_ps``, ``noise_rms_mv`` and
       ``sigma_total_ps`` beside it
   * - ``bits_compared``, ``bit_errors``, ``aperture_hits``
     - the model's own compare of every decision against the bit launched

Limits
------

These simplifications are known, and each can hide margin lost on silicon:

- ``edges.txt`` holds one supply and temperature, and a driver impedance away
  from 30 ohm only scales the swing.
- The forwarded clock's RX-pad crossing is taken from the data edges, so the
  clock pair's own channel and crosstalk are not modelled.
- Lanes differ only by package skew, front-end offset and their own data. RX
  path mismatch between lanes and between the CKP and CKN legs enters only as
  far as the tables carry it.
- The sampler's flip delays are taken at the corner's own supply and
  temperature and held through the ramp and the step. They are measured on a
  sampler without mismatch, so they already hold its nominal offset, which the
  offset term adds again (about 0.2 ps).

Model bench
-----------

``benches/model/run_model`` runs at the corner of its run folder (``CORNER``
by hand). It first finds the driver codes on the transistor replica
(``benches/zcal/calibrate``), so that ``characterise`` makes the edge table at
the driver's 30 ohm codes. It then writes the tables into ``tables/`` and runs
``saulane_model run`` from the corner's supply and temperature. The run's
figures go to ``model.txt`` and the trained codes to ``trained_codes.txt``.

Logic bench
-----------

``benches/logic/run_logic`` runs ``logic_bench`` on the committed tables in
``tests/cases/model`` and then the logic's Icarus reset test. Each case builds
a fresh slice, prints its name and result as it runs, and a case that fails
counts in ``failures``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Passes when
   * - ``calibration_typical``, ``_slow``, ``_fast``
     - the driver lands within 27 to 33 ohm on that corner's tables
   * - ``calibration_resistor_open``, ``_shorted``
     - ``zcal_fail`` is set
   * - ``training_skews``
     - lanes skewed across 70% of the code reach all train, the codes fall
       with the skew, and 600 mission words give no error and at least
       0.25 UI each side
   * - ``dead_lane_stuck_low``, ``_stuck_high``, ``_random``
     - only lane 5's time-out flag is set, and the other lanes run error-free
   * - ``track_drift``
     - a common drift of 5 steps moves Track by 3 to 7 codes, every data lane
       by the Track offset, with no error and at least 0.2 UI each side
   * - ``track_rail``
     - a drift of 40 steps drives Track to code 0 and sets
       ``track_saturated``
   * - ``track_one_sided``
     - a Track lane stuck low never locks, its time-out flag is set, and no
       data lane's code leaves its trained value
   * - ``prbs_errors``
     - 5 bits flipped on lane 3 during the check read back as exactly 5
       errors, with none on the other lanes
   * - ``registers``
     - overrides, read-backs and status agree with the logic's ports
