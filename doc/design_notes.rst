Design notes
============

Each entry is a failure met while the lane was built, with its cause and the
fix. Figures are from the schematic unless an entry says otherwise.

Channel and pads
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Delay of the first channel fit was 182 to 205 ps against 151 ps
       lossless.
     - The skin branches' internal inductance adds delay on top of the T
       lines.
     - The lossless T-line delay was cut to 135 ps, which gives 170 ps at
       1 GHz.
   * - A transient of the channel without ``rel=10`` ran more than 15 times
       slower.
     - ngspice's T line breakpoints every delay period.
     - ``rel=10`` on every T line.
   * - The DC swing at the RX pad is about 545 mV, not the 750 mV of the
       plan's voltage budget.
     - The 25 mm line needs about 30 ohm of DC resistance to reach 5 dB at
       1 GHz with a good eye. A line with less DC resistance and more skin
       loss gave a worse eye.
     - Kept. The eye rows are judged at the RX pad with this channel.
   * - ``pi`` was undefined in ``.param`` expressions of the channel model.
     - ngspice has no ``pi`` there.
     - A local ``twopi`` parameter.

Logic and co-simulation
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 42-bit output port of the lane logic hung ngspice.
     - The Icarus bridge of ngspice 45 handles ports of at most 32 bits.
     - The outputs are two ports (25 and 17 bits). Icarus keeps declaration
       order, so two ports are safe.
   * - Clocks into the logic showed two rising edges per cycle.
     - With ``in_low`` below ``in_high`` the analog-to-digital bridge gives
       an unknown between them, and Icarus counts 0 to x to 1 as two edges.
     - ``in_low = in_high = vdd/2``.
   * - Logic outputs came 1 ns late.
     - ``d_cosim`` and the bridges default to 1 ns of delay.
     - Every bridge and the co-simulation model get their delay set.
   * - The bits of a vector came out reversed.
     - ``d_cosim`` maps the first node of a port to its most significant bit.
     - The decks list each port most significant bit first.
   * - The first lane run sent no words: every logic output stayed at 0 for
       the whole 140 ns.
     - The model's ``sim_args`` held a path relative to the project, while
       ngspice opens it from the run folder. The lane's two output ports
       were also given as two bracket groups, and the second group of a
       ``d_cosim`` instance is its inout ports.
     - An absolute path, and one bracket group holding both output ports. The
       lane script now stops on ngspice's "Unable to open" and "mismatched"
       messages.
   * - The lane's bit compare found 66 errors in 133 bits on a stream that
       was correct.
     - The alignment search only tried received records that start before
       the first bit sent, while the lane records the received words from
       56 ns on, later in the stream.
     - The search runs over signed shifts and finds the lane at -72 bits
       with no error.

TX
--

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The forwarded clock's CKP and CKN left 61 ps apart.
     - Each mux's complementary select came from an inverter, 20 ps behind
       the true select, so the mux edges depended on the data.
     - The complement comes through a matched pass gate, about 1 ps apart.
   * - The 0 and 90-degree paths of ``tx_clock_select`` differed by 8 ps.
     - The two inputs sat at different positions in the merging NAND's
       stack.
     - The NMOS stack is split with the inputs swapped, 0.7 ps apart.
   * - The launch offset moved by 30 ps with the data pattern.
     - The NOR stack's data device sat at the rail, so the inner node
       drifted during runs of ones and moved the falling edge.
     - The data device moved next to the output, 14 ps of spread.
   * - A single ``sg13g2_buf_16`` predriver rose in 240 ps and fell in
       207 ps.
     - One large buffer driving the legs' gates.
     - A ``buf_8`` driving four ``buf_16``, 177 ps and 176 ps.
   * - The mux output fell 20 ps slower than it rose.
     - The PMOS stack was too weak.
     - Widened from 1.6 to 2.2 um.
   * - The divider left 100 ps of setup at the last stage at slow.
     - 465 ps from clock to ``c500``.
     - Stronger slave stages, with the input buffer kept so that fast keeps
       its hold margin.

RX front end
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The termination gave 85 ohm instead of 50.
     - The switches were sized too small against their on-resistance.
     - 60 um NMOS and 160 um PMOS switches (about 12 ohm each) with rsil of
       4 um by 49 um.
   * - The frontend's gain was about 1.
     - The feedback resistor loaded the inverter.
     - 3 kohm in and 10.4 kohm feedback with devices twice as wide: gain
       2.2, bandwidth 2.2 GHz.
   * - The first deskew unit gave 25 ps steps.
     - 6 fF behind 3 kohm, with the delay per unit near 1.3 RC.
     - 3.8 fF behind 1.8 kohm: 11.9 ps worst step at slow.
   * - The data path showed 26 ps (typical) and 44 ps (slow) between its rise
       and fall delays.
     - The trip point of the inverter after each RC node sat below mid-rail
       on the slow ramps.
     - That PMOS widened to 4.4 um: -8, -3 and -28 ps at typical, slow and
       fast.
   * - The deskew range at fast is 178 ps against the plan's 220 ps.
     - The step ratio between slow and fast is about 1.75 against an RC floor
       of 1.51, because the next stage's input inverter adds a
       slope-dependent part (about 30% of each step).
     - 4.8 fF units in the second round: 214 ps at fast with a largest step
       of 13.7 ps at slow.

Samplers and deserialiser
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The sampler showed 13 mV of hysteresis.
     - The SR latch's NAND inputs loaded the regeneration nodes with a
       capacitance that depends on the stored state.
     - Two inverters per side inside the sampler.
   * - Decisions alternated over a 5 to 8 mV band near the reference.
     - Gate charge of the input pair kicked the high-impedance reference by
       about 20 mV, depending on recent decisions.
     - 150 fF of ``cap_cmim`` on the reference, about 1 mV left.
   * - The strobe for the parallel load had 43 ps of setup.
     - ``clk250`` arrives about 430 ps after CKP and was sampled on CKN.
     - Sampled on the shift clock, then passed through a latch on the CKN
       phase.
   * - The sampler's offset is 29.1 mV (mean plus 3 sigma of 20 mismatch
       samples at typical) against 25 mV.
     - Sigma is 7.8 mV, more than the 4.4 mV estimated for the input pair
       alone, so the regenerative latch adds a large share.
     - The latch NMOS went to 4 um by 0.26 um and the latch PMOS to 2 um by
       0.26 um (four times the area each): 19.7 mV, mean 3.0 mV and sigma
       5.6 mV. The decision at 40 mV overdrive takes 271 ps instead of
       221 ps at typical, and the odd stream's setup at slow falls from 320
       to 247 ps (``rx_back.sp``).
   * - The odd stream had 184 ps of setup at its CKP capture.
     - The odd decision arrives about 305 ps after its CKN edge.
     - The shift registers run on CKP delayed by about 170 ps, 368 ps of
       setup.

Deskew line and front end, second round
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 1010 pattern through the channel split fall minus rise by -131 to
       -151 ps at sf and +59 to +72 ps at fs, codes 7 to 23 (rise_fall.sp).
     - Four RC nodes of one polarity, whose reading inverters' trip-point
       errors add, and a front-end threshold that moved by about 30 mV with
       the NMOS to PMOS skew.
     - Each deskew stage inverts, so consecutive RC nodes alternate in
       polarity, units fill the two stages of a pair in turn, and the front
       end has a threshold trim loop: -5.3 to +4.5 ps at every code and
       corner run.
   * - With only the line alternating, the split stayed at -75 ps at
       sf_cold, flat over the codes.
     - The front end's threshold.
     - The trim loop.
   * - A trim loop on the foot of the feedback and output inverters took
       fs_hot from +69 to +85 ps.
     - The starved foot slowed the falling edges.
     - The trim current goes into the summing node instead.
   * - The first trim replica corrected a third of the shift.
     - A 26 kohm divider sat in series with the replica's input resistor.
     - The divider's own source resistance is the input resistor.
   * - The trimmed threshold sat 16 mV below the replica's.
     - Narrower fingers in the replica shifted its threshold voltage.
     - The main inverter's fingers are as wide as the replica's.
   * - The split was -32 ps at typical with the trim aimed at mid-rail.
     - The pad swing is centred below mid-rail.
     - The replica divider sits 15 mV under mid-rail.
   * - The inverting line reached only 166 ps at fast with 3.8 fF units.
     - A slow-to-fast step ratio of 1.74.
     - 4.8 fF units: 214 ps at fast, 13.7 ps largest step at slow.
   * - The first fall of a node that starts high came up to 26 ps late in
       rx_front_pad.sp.
     - The off units' floating plates start from the operating point, and
       the first fall drives them far below ground.
     - The bench skips the first two edge pairs. After a long static level,
       such as a wake, the delay is real.
   * - The trimmed front end spreads the PRBS7 delays by 18.5 and 19.4 ps
       at ss_cold (3.5 and 2.9 ps before the trim).
     - Not found.
     - Open (frontend_trim_pattern in signoff/pending).
   * - The front end's trip point spreads by 8.75 mV (sigma of 10 samples,
       mean -5.3 mV), -31.6 mV against the budget's 30 mV.
     - The trim's quarter-size replica: its feedback inverter's own trip
       mismatch, 1.3 times larger at the pad, was the largest term.
     - See the third round below.

Front end, third round
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - path_match failed CI at typical: 2 of 10 mismatch samples over 50
       ps (56.2 ps, data rise 1,000.9 ps against fall 1,075.5 ps).
     - The front end's trip-point mismatch (frontend_offset -31.6 mV) parts
       rise from fall at the pad's 3 mV/ps edges.
     - A full-size replica: sigma 7.6 mV, -23.4 to +22.3 mV (mean plus and
       minus 3 sigma, 10 samples), and path_match 18.0 to 42.0 ps over 10
       samples at typical (`signoff sim` of the match bench).
   * - Doubling both output inverters left the sigma at 7.7 mV.
     - Their mismatch reaches the pad at about 0.45 times.
     - They stay at their size.
   * - With the threshold on the termination's mid-rail the split was -11.5
       ps at typical (rise_fall.sp).
     - The feedback stage and the deskew line fall faster than they rise;
       the replica divider 15 mV under mid-rail had hidden it.
     - The output inverter's NMOS goes from 1 um to 0.85 um in the front end
       and its replica: split -2.8, +6.8 and +2.4 ps at typical, slow and
       fast, and 0.4 to 7.1 ps at the eight crossed corners.
   * - The match bench's calibration failed in every sample with
       'mismatched XSPICE/co-simulator output counts: 15/0', and some
       samples hung.
     - ngspice lowercases the d_cosim model line, so a run folder whose path
       has capitals (a scratch folder named matchC3) loads no VVP file.
     - The decks give the VVP path relative to the run folder.
   * - In the match bench the RX data path's fall is 21 ps slower than its
       rise at typical without mismatch (pad to sdata, 1010 part), against
       +2.6 ps in rise_fall.sp.
     - The TX driver's falling pad edge is slower: 9.8 mV/ps against 17.3
       mV/ps at the TX pad, 2.9 against 3.6 mV/ps at the RX pad.
       rise_fall.sp drives the channel from a symmetric source.
     - Open (tx_fall_edge in signoff/pending).

Front end, fourth round
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The trimmed front end spread its PRBS7 delays by 18.5 and 19.4 ps at
       ss_cold (rx_front_pad.sp).
     - The trim loop's crossover met the pole of the replica output driving
       the amplifier's 4 um pair: -18 degrees of phase margin with the
       quarter-size replica, and 0.6, -2 and -4 degrees at ss_cold, fast and
       sf_cold with the full-size one. Data edges kept the loop ringing.
     - A 1 um pair and a 1.2 pF loop capacitor: 51 to 83 degrees over eleven
       corners, trim ripple 0.44 mV, spread 7.3 and 5.1 ps at ss_cold (the
       path's own intersymbol interference).
   * - After idle the trip point took 58 and 99 ns to settle at typical and
       slow (frontend_wake.sp), against a 32 ns preamble.
     - In idle the trim node sat at the supply, and the amplifier's few uA
       slewed it back.
     - The node is parked on a diode near its operating point in idle, the
       reference switch sits on the supply side, and switches cut the trim
       sources: 4.5, 10.5 and 2.6 ns at typical, slow and fast.
   * - The front end wakes in 23.0 ns at fs_hot and 44.1 ns at sf_hot.
     - The park's gate-source voltage does not follow the NMOS against PMOS
       skew (0.776 V needed, about 0.66 V parked), and the amplifier slews
       about 4 mV a ns.
     - Mended in the fifth round below: at most 24.1 ns at every corner.

Samplers, second round
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 12 um input pair with a 6 um tail, together with the larger latch,
       moved the mean offset to 14 mV over 10 copies.
     - The larger pair's gate charge kicks the high-impedance reference
       further.
     - The input pair stays at 6 um by 0.26 um.

   * - The sampler offset moved by up to 4.4 mV when only the time step
       changed (sample 3: 5.8 to 1.4 mV with a 10 ps step).
     - The deck read din when the latch output crossed, about 270 ps after
       the clock edge, while the sampler's kickback still moved din through
       the 50 ohm source.
     - The offset is read from the ideal ramp at the clock edge that made
       each decision: 18.43 mV (3 sigma of 20 samples, -14.05 to 18.43 mV)
       against 19.68 mV before (signoff sim, build/signoff/scratch-me.sim.sampler).

Impedance calibration
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Icarus and Verilator refused the zcal_fsm port pulldown.
     - It is a Verilog gate keyword.
     - The port is pulldown_phase.
   * - Singular matrices and slow operating points in the replica.
     - Strings of legs that are off.
     - rshunt=1e12 in the zcal decks.
   * - The reference read 11.8 mV high at the sampling instant, giving
       pull-up code 19 instead of 16 at typical.
     - Kickback recovered through the 26 kohm reference, an error the swap
       can't cancel.
     - The same RC (26 kohm rppd and 150 fF) on the node side: codes 16 and
       15 at typical.
   * - A second d_cosim instance stopped with 'This VVP simulation has
       already run and can not be reused'.
     - Icarus runs one design per ngspice process.
     - One wrapper module holds every search.
   * - The search took 165 CPU s.
     - No maximum time step.
     - A 1 ns maximum step: 31 s.
   * - With xtrtol=7, 4 of 10 slow samples and 1 of 10 typical samples
       stopped on a time step too small in the zq pad's ESD diode.
     - Not established.
     - Default truncation tolerance.
   * - Fast sample 5 still stopped there at 626 ns, on this machine but not
       on CI's.
     - Trapezoidal steps at the diode's sharp turn-on.
     - Gear steps in the search deck, at about 25% more CPU (142 against
       177 CPU s for fast sample 4, same codes).
   * - The zcal table's rows were split by ngspice notes.
     - Notes on stderr interleaved with the rows in one log.
     - stderr goes to its own file, which is also checked for errors.

Training logic and model
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Yosys warned 'vector literal too large' on the vote counters.
     - 1'sd1 is a one-bit signed literal whose value is -1, so votes would
       have counted with the wrong sign.
     - Votes are counted with typed constants of the counter's width.
   * - An incomplete always_comb passed the latch-cell check.
     - read_slang builds a combinational loop instead of a latch cell.
     - lint-logic also runs check -assert.
   * - The first timing estimate of the logic at slow was 20.6 ns against 8
       ns.
     - The PRBS mode bit fanned out unbuffered to 17 checkers, and each
       checker predicted and counted a word in one word clock.
     - The error count takes the word before: 5.8 ns (Yosys and ABC
       estimate, not the flow).
   * - Lanes delayed by 1 to 15 bits came out one word after a lane at 0
       bits.
     - The 4-bit slip only takes a word earlier.
     - None in the logic. The model delivers each lane's words with the
       early-offset convention.
   * - The Verilated C++ failed to compile after the logic changed.
     - CMake's verilate() fixes the generated file list at configure time.
     - verilator --build runs at build time into a folder that is emptied
       first.
   * - Track wandered about 2 codes either way, and training moved 7 codes
       for 5 steps of drift.
     - A decision inside the 43 ps aperture was a coin flip, but that
       window measures regeneration time.
     - The decision keeps the data level, and an edge inside the aperture
       counts as an error.
   * - The model's CKP and CKN delays differed by 37 ps and drifted about 2
       ps a period.
     - The clock legs started at the rails, and the channel's slow tail
       moved each single-ended crossing.
     - Both legs start at mid-rail in the characterisation deck, and each
       leg edge is paired near the code-16 data delay.
   * - The first data-path characterisation deck cost about 165 CPU s a
       temperature.
     - PWL pad sources set a breakpoint every few ps.
     - The pad is driven through the channel from a pulse source, and every
       code is swept only at the corner's own point.
   * - The model's RX-pad eye at fast was 219 mV and 0.60 UI against 289 mV
       and 0.92 UI on the transistors (24.2% and 34.8%).
     - The sparse solver left char_edges.sp's rising-neighbour case 3 mV
       off its DC point, with millivolts across the line's series
       inductors, so x_rise started at -2.2 mV and ended at -2.9 mV. The
       model added the start value for every future neighbour rise.
     - KLU, a 50 uV drift check before the first edge, and crosstalk that
       is zero before its edge and cancels over a rise and a fall: 314 mV
       and 0.954 UI (8.6% and 3.6%) on the saved fast lane.
   * - Parking the forwarded clock would stop the whole slice logic.
     - The RX word clock comes from the forwarded clock, and the TX half ran
       on it too, so it could not see the wake request.
     - slice_logic has a TX word clock of its own (tx_clk).
   * - Codes compared 60 word clocks after a wake differed by one Track
       step.
     - A locked Track dithers by a step once it resumes.
     - The case compares codes from lanes-off to the first data word.
   * - At the model's Track code the transistor Track lane would see only
       late votes: its edges sit 46 to 118 ps ahead of the sampler's
       decision (make lane-track).
     - The model samples at the clock crossing, while the sampler decides 31
       to 101 ps later, with a different delay for rising and falling data.
     - Open: the model is to take the sampler's rise and fall decision
       delays from char_sampler (char_sampler_decision).

Logic through the flow
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - rx_valid missed setup by 1.71 ns at slow, and the post-CTS repair
       stacked 47 buffers on one rx_word net, taking the Valid trainer's
       paths to -2.48 ns.
     - rx_valid is combinational from rx_word[16] through idle_ctrl's
       count of ones, about 5 ns of logic in 3.8 ns with 2 ns budgeted on
       each side.
     - Open: register rx_valid and hold the word back by one clock.
   * - Other lanes' eye trainer paths missed by up to 0.54 ns.
     - The votes, the code update and the edge decision happen in the
       clock that takes rx_word.
     - Open: register rx_word at the slice's input or the votes.
   * - 505 register pins were unclocked once tx_clk was added.
     - The constraints named the RX word clock only.
     - tx_clk has its own clock, and the crossings are bounded with
       set_max_delay -ignore_clock_latency.
   * - The flow started again from synthesis in the middle of a run.
     - A source under rtl/ changed while the run went on.
     - run_flow copies the sources into its run folder first.
   * - Detailed routing left 12,770 violations after its first pass,
       mostly Metal2 shorts and spacing, with 38% of Metal2 used in global
       routing.
     - Not established (the track grid and the filler placed before routing
       are suspects).
     - Open (route_violations in signoff/pending).

Lane bench and TX
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane cost about 8 CPU s a simulated bit in CI, with 9,305
       rejected steps in 140 ns (first deck, 11.0 CPU s a simulated bit in
       the hand run ``build/run/lane-old-typical``).
     - XSPICE forces trtol to 1, the reset was held to 10 ns and the
       compare started at 56 ns.
     - First attempt at ``lane_cpu``: xtrtol=5 and KLU, reset at 4 ns,
       compare from 30 ns in a 90 ns run, 6.5 CPU s a bit at typical (hand
       run ``build/run/lane-new-typical``, 1,178 CPU s, about 11 other runs
       on the machine).
   * - A 20 ps maximum step saved 4% of the CPU but tripled the rejected
       steps and moved edges by 4.7 ps.
     - The steps at the start of each edge are cut back and rejected.
     - Second attempt, which has no recorded run. The maximum step stays at
       10 ps.
   * - The lane's sampler clock edges landed 3.04 ps (sckp) from a 2 ps step
       run at typical, against 2 ps allowed.
     - The truncation estimate does not shorten the step across a sampler
       clock edge, so the 10 ps maximum step sets the error. Tolerance
       changes (xtrtol, reltol) barely move it, and chgtol=1e-16 brings it to
       1.09 ps at 12.4 CPU s a bit.
     - Third attempt, a set of step and tolerance trials at typical, 40 ns
       runs unless given. With runs: the 10 ps step (6.52 CPU s a simulated
       bit, ``build/run/lanecpu-base``, and 6.61 over 100 ns,
       ``build/run/lanecpu-full-typical``), the 2 ps reference
       (``build/run/lanecpu-ref``) and the 7 ps step that was kept (1.55 ps,
       8.17 CPU s a simulated bit, ``build/run/lanecpu-step7``). Without a
       recorded run: chgtol=1e-16, behavioural bench sources without
       breakpoints (15% saved, edges 3.55 ps off), xtrtol=7 (about 10%
       saved, a CKP edge 2.15 ps off) and the reltol changes.
   * - CKP rise to CKN rise was 488 ps at the samplers at slow.
     - The TX launches the CKN rise from clk90's falling edge. The
       asymmetric routing adds under 0.1 ps.
     - The pair sits in a four-line model with a quiet line on each side.
       The TX fix is open (ck_spacing_slow).
   * - CKP rise to CKN rise was 481 ps at the TX pads at slow and 472 ps at
       sf_hot (tx_clock_spacing.sp).
     - The kit's buf_4 on each clock leg delays a clk90 rise 4 to 15 ps more
       than a fall, and the select's pass-gate branch adds 2 to 13 ps. The
       data lane's own buf_4 does the same to the odd bits, so the clock
       and data launch stay matched.
     - A balanced two-stage buffer on both clock legs and on the lanes'
       select clocks gave 495.9 to 501.7 ps at eleven corners, but in the
       match bench 3 of 10 typical mismatch samples lost a training edge at
       the TX pads and one launched an edge 89 ps off, while the same
       sample passed with the kit buffers. The buffer was taken out
       (ck_spacing_slow).
   * - The RX-pad eye from 24 ns was 369 mV and 0.904 UI against 374 mV and
       0.917 UI from 30 ns in the same run.
     - The channel was still settling from the long run of zeros before the
       first PRBS word.
     - The eye is taken from 30 ns.
   * - The clock TX drew 6.97 mW in idle at typical.
     - Stopping clk90 high left CKP high and CKN low, about 5.5 mA through
       the 100 ohm differential termination.
     - A latched park on both legs: 0.72 mW, and the slice idles at 6.4% of
       active.
   * - The match bench could not see a rise and fall split or the training
       against mission launch.
     - It averaged the two edges, used CKP only, drove the RX without a
       channel and launched in mission mode only.
     - One TX, channel and RX deck with both launches and the four edge
       classes.
   * - At a crossed corner such as sf_cold (1.26 V) the benches would have
       used the fast codes 9 and 9, while 30 ohm there needs 13 and 13.
     - Codes and word timing were keyed on the supply.
     - Codes come from calibration and words from flops on clk250.


Driver, sampler, front end and model, fifth round
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The TX pad's falling edge was half as steep as its rising one: 10.5
       against 20.5 mV/ps at typical and 11.4 against 28.9 at fast
       (``tx_edge.sp``, ``build/run/txedge-ebase-*``).
     - The output PMOS's gate rose through the 1.2 um pull-up of its NAND
       38 ps behind the NMOS's gate, so the two output devices fought.
     - xmpa 2.4 um and xmnc 1 um a unit: 20.6 against 20.5 mV/ps at typical
       and 16.6 against 15.0 at slow, 21.5 against 27.8 at fast. The DC
       impedance does not move.
   * - The RX data path's fall stays 21 ps slower than its rise in the match
       bench at typical with the driver's edges matched.
     - Not the TX edge rate: a symmetric 30 ohm source in the same deck gives
       7.6 ps, and pre-driver sizing moves it by 2.5 ps at most. A 30 mV dip
       at the TX pad before each rise is a candidate, not confirmed.
     - Open (tx_fall_edge).
   * - The sampler decided 72.5 ps (rising data) and 46.2 ps (falling data)
       after its clock crossing at typical, 100.6 and 58.0 ps at slow, so the
       trained codes sat at 20 to 24.
     - The 4 um tail reached full drive late in the clock edge. With din low
       only the vref side discharges its latch node, loaded by 4 um latch
       devices at 0.26 um, which takes 254 ps against 165 ps.
     - Tail 12 um, latch NMOS 3 um, latch PMOS 1 um, pair-drain reset 0.3
       um: 45.9 and 33.8 ps at typical, 67.2 and 48.5 ps at slow, offset
       22.45 mV (3 sigma of 20 samples). The clock input grows from 11.6 to
       22.0 fF, and char_clock's leg loads grow by 10 fF with it.
   * - A latch-node reset of 0.5 um gave 24 mV of hysteresis at slow.
     - The latch nodes were not back at the rail by the next clock edge.
     - The reset stays at 1 um.
   * - After a wake the front end settled in 44.1 ns at sf_hot and 23.0 ns
       at fs_hot, against the 32 ns preamble (frontend_wake.sp).
     - The idle park misses the trim node's operating point by up to 160 mV
       at the skewed corners, and the trim amplifier's few uA slewed the
       1.2 pF node at 3.8 mV/ns.
     - Tail 1 um by 0.5 um (20 to 61 uA), 2.9 pF loop capacitor (54 to 83
       degrees of phase margin over eleven corners) and a 73 kohm park: at
       most 24.1 ns at every corner. Parks that follow the skew left at
       least 124 mV of spread or drew 28 uA in idle.
   * - The front end's trip point spreads by 10.6 mV (sigma over 16 copies)
       at typical.
     - The data path's own devices: feedback inverter 4.7 mV, replica
       inverter 4.7, output inverters 4.3, resistors 3.7. The trim loop
       adds 0.75 mV, and a 4 um amplifier pair gives 10.57 mV.
     - Mended in the sixth round below: 7.7 mV at typical, at most 9.1 mV
       at every corner.
   * - On transistors the Track lane's rising edges reached the sampler 15,
       33 and 19 ps ahead of its decision point at the model's Track code,
       and every CKP vote was late (make lane-track).
     - rx_delay.txt is measured on an isolated pulse. Under 1010 a rising
       edge starts about 50 mV nearer mid-rail and passes the front end and
       first deskew stage 22 to 31 ps sooner (make lane-track-pattern).
     - The model adds a 1010 term by the pad's level half a UI before each
       crossing, from char_history.sp: -26.7 ps (rise) and -3.6 ps (fall)
       at typical. The model's Track lock code at typical went from 22 to 25
       on the same tables; the transistor estimate was about 24.
   * - rx_delay.txt lay up to 6.1 ps (typical) and 6.9 ps (slow) off
       converged delays.
     - Gear's damping at its default tolerances; at reltol=1e-4 with 20 ps
       steps it was still 2 ps off.
     - The trapezoidal rule with trtol=2 and a 10 ps step: within 0.8 ps of
       Gear at reltol=1e-4 with 5 ps steps, for about 30% more iterations.
   * - The zcal table took about 40 Newton iterations a point.
     - Binary code order switched up to ten legs at once, and 1 Tohm shunts
       left nearly floating nodes.
     - Gray order and 1 Gohm shunts: 35% fewer iterations at typical (3% at
       fast), every impedance within 0.012 ohm.
   * - The drift deck's four-edge window read delays still settling at slow,
       1.20 V, -40 C, and one edge later it read 204.8 against 200.4 ps.
     - The channel's slowest skin branch (57 nH across 11 ohm, 5.5 ns) held
       the operating point's line currents. The clock started with one leg
       high, and the data line sat high until the first word at 6.7 ns.
     - Both clock legs parked in the operating point, a 24.1 ns run and a
       five-edge window checked within 1 ps against the window one edge
       earlier. On the previous cells slow read 27.7 ps by hand (1.20 V,
       -40 C gives 199.0 against 199.5 ps in a 40 ns run); CI of 09315fd
       reads 9.4, 16.1 and 6.8 ps with this release's cells.
   * - The power bench's idle run stopped at its first time point in CI:
       NaN in the RX back ends and a timestep too small at a clock pad's
       diode. By hand the same deck and cells got past the operating point
       (runs stopped before their end).
     - The transient operating point under KLU, which the deck used to save
       about 12% of the run.
     - The deck factors with the default sparse solver again.


Front end, sixth round
----------------------

The runs named here are from the schematic, in ``build/run/fe-base`` (the
fifth round's cell) and ``build/run/fe-new`` (this cell) unless an entry
names another folder. A pooled sigma is the root mean square of the four
sigmas that ``make frontend-sigma-seeds`` prints (seeds 1 to 4, 64 copies).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Without mismatch the trip point sat -9.8 mV from the termination's
       mid-rail at sf_hot and -11.9 mV at ff_hot (``make
       frontend-offset-corners``). With the 16-copy sigma of 11.2 mV at
       sf_hot (10.6 mV at typical, 64 copies) the offset plus 3 sigma
       reached about 43 mV against the 30 mV term.
     - The trim loop held the threshold within 3 mV of the replica divider,
       a fixed fraction of the supply, while the termination's mid-rail moved
       from -12.7 mV (fs_cold, ss_cold) to +5.7 mV (ff_hot) against half the
       supply, because its 12 ohm switches skew apart with process, supply
       and temperature.
     - The replica divider is the termination at sixty times its
       resistance: 5.27 kohm rppd legs behind a 2.67 um PMOS and a 1.12 um
       NMOS switch. -2.2 to +2.4 mV at the eleven corners.
   * - The scaled divider follows the mid-rail to within about 2.5 mV, not
       exactly: +2.4 mV at fs_cold, -2.2 mV at ff_wcs.
     - The legs are rppd, whose resistance hardly moves with temperature,
       while the termination's rsil rises by about 31% from 25 to 125 C, so
       the switches' share of a leg differs away from 25 C. At hot the
       switches also raise the replica's 3 kohm source above the input
       resistor, which the input current (up to 16 uA at the sf corners)
       turns into a threshold shift.
     - Kept. With rsil legs the fs_cold residual vanished, but the replica's
       source then followed rsil's corners and temperature against the rppd
       input resistor: -7.2 mV at fast and +8.7 mV at sf_hot (DC runs in
       ``build/run/fe-rsil``).
   * - With the divider alone the sigma fell only to 9.9 mV at typical
       (``build/run/fe-v1``).
     - By device group (``make frontend-shares``, seed 2, in
       ``build/run/fe-base-shares2``) the feedback inverter gave 4.8 mV, the
       replica inverter 3.8, the divider and the resistors 3.8 and the two
       output inverters 3.5.
     - The replica inverter and its output inverter are four times as wide
       in the same finger widths, and the divider legs are 2 um wide: 7.7
       mV at typical and 7.0 to 9.1 mV over the eleven corners. The worst
       offset plus 3 sigma is 27.5 mV at ff_hot (28.5 mV with the copies'
       own mean) and 26.7 mV at sf_hot. The row's 10 samples at typical
       give -14.6 and +15.5 mV (mean minus and plus 3 sigma, ``signoff sim``
       in ``build/run/fe-new-signoff-typical``). The front end draws 679
       against 381 uA at typical and 1,137 against 596 uA at fast, and the
       same 6.4 uA in idle (``make frontend-bias-corners``). The slice's
       energy goes from 8.40 to 8.62 pJ/bit and its idle power from 6.6 to
       6.8% of active at typical (power bench by ``signoff sim`` in
       ``build/run/fe-new-power-typical``). A replica inverter at twice
       the width gave 8.0 mV at typical (``build/run/fe-v3``). The rest is
       the front end's own feedback inverter (4.7 mV) and output inverter
       (3.7 mV), which sit in the data and clock paths.
   * - The trim loop's phase margin fell from 54.1 to 50.5 degrees at
       sf_cold (``make frontend-loop-corners``).
     - The wider replica inverter raises the loop's DC gain by 0.6 to 2.6
       dB and its crossover by 6 to 33%.
     - Kept: 50.5 to 81.3 degrees over the eleven corners. Under PRBS7 the
       trim node ripples by at most 0.27 mV and the delay spread stays within
       0.5 ps of the fifth round's at every corner (``make
       frontend-pattern``).
   * - With the threshold on the termination's mid-rail, rise_fall.sp's fall
       minus rise reached -10.1 ps at fast and -12.7 ps at sf_hot and ff_hot
       (2.6, 7.5 and 5.5 ps before). Its worst over the eleven corners went
       from 7.5 to 12.7 ps.
     - The pad swings about a level between the source's mid-rail and the
       termination's, and the data path's rise and fall delays part with
       the device skew. The split moves by 1.6 to 1.9 ps for each mV of
       threshold, and the old threshold, tied to the supply, sat 8 to 12 mV
       under the mid-rail at those corners, which happened to cancel most
       of it.
     - Open. Every corner stays inside the 15 ps row. A threshold that
       follows the termination's mid-rail only in part would narrow the
       split, but by estimate (not run) its offset would leave too little
       room for 3 sigma at ff_hot.

The cell's figures by corner follow, from the schematic without mismatch
except the pooled sigma. Offsets are against the termination's mid-rail
(``make frontend-offset-corners``), the wake is the trip point's settling
within 1 mV after enable (``make frontend-wake-corners``), and the currents
are one front end's (``make frontend-bias-corners``).

.. list-table::
   :header-rows: 1

   * - corner
     - offset, fifth round (mV)
     - offset (mV)
     - pooled sigma (mV)
     - offset's magnitude plus 3 sigma (mV)
     - phase margin (degrees)
     - wake (ns)
     - active, idle current (uA)
   * - typical
     - -1.8
     - -0.7
     - 7.7
     - 23.9
     - 66.4
     - 4.2
     - 679, 6.4
   * - slow
     - -2.9
     - -1.0
     - 7.6
     - 24.0
     - 78.3
     - 8.3
     - 464, 5.0
   * - fast
     - -8.3
     - -2.0
     - 8.1
     - 26.3
     - 52.8
     - 4.2
     - 1,137, 8.3
   * - sf_cold
     - -5.7
     - -1.6
     - 7.5
     - 24.1
     - 50.5
     - 7.7
     - 732, 7.5
   * - sf_hot
     - -9.8
     - 1.3
     - 8.5
     - 26.7
     - 76.5
     - 16.3
     - 780, 6.4
   * - fs_cold
     - 3.8
     - 2.4
     - 7.2
     - 23.9
     - 58.4
     - 6.6
     - 689, 7.0
   * - fs_hot
     - -2.5
     - -2.1
     - 8.0
     - 26.0
     - 81.3
     - 22.9
     - 724, 5.6
   * - ss_cold
     - 3.3
     - 1.6
     - 7.0
     - 22.5
     - 52.9
     - 5.4
     - 418, 6.3
   * - ff_hot
     - -11.9
     - -0.2
     - 9.1
     - 27.5
     - 78.1
     - 8.3
     - 1,150, 7.7
   * - ss_bcs
     - -1.7
     - 0.1
     - 8.0
     - 24.2
     - 78.1
     - 4.9
     - 487, 5.6
   * - ff_wcs
     - -8.1
     - -2.2
     - 7.9
     - 25.9
     - 52.8
     - 5.0
     - 1,107, 7.2

Clock distribution
------------------

Figures in this section are from the schematic at typical unless an entry
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With 18 lanes of clock pins on the leg, the clock at the samplers
       came about 200 ps later and swung only 0.16 to 0.88 V.
     - Each leg ended in one delay_inverter sized for 20 fF, against about
       18 times 36 fF of pins and 0.2 pF of spine.
     - A four-stage spine driver in clock_buffer, a TopMetal1 spine driven
       from its centre and one delay_inverter leaf a lane and leg; the leaves
       swing from -3.3% to 104.5% of the supply (clock bench,
       build/run/clock-slow and hand runs).
   * - The data path's copy of the spine driver ran 37 ps behind it (227
       against 190 ps, line to spine tap).
     - The copy's dummies were inverters with open outputs sized as the gate
       that the next spine stage adds. An open output swings at once, so
       each dummy took about twice its gate charge.
     - Dummies of 1.5 and 3.3 um: 190.3 against 189.6 ps at typical, 260.3
       against 255.1 ps at slow and 142.9 against 144.4 ps at fast.
   * - The data path's fall into the samplers came 6.9 ps after its rise at
       the leaf alone.
     - Two sampler inputs take 29 fF on a rising and 34 fF on a falling
       edge, by charge (clock_pins.sp method on the data pins).
     - Leaf output NMOS 6 um instead of 5 um: 2.5 ps. The clock leaf's
       rise, the only edge the samplers use, moves 2.4 ps later with it.
   * - A first clock deck showed 8 ps of leg skew in the front ends alone.
     - Both legs started from the rails, so each front end's trim loop
       started off its balance and had not settled by 6 ns.
     - Both legs start at mid-rail in the clock bench: 0.02 ps of leg skew.
   * - Every lane's divider could start in any of four states, so the 18
       words could change at four phases of the word clock.
     - rx_divider had no reset.
     - A reset transistor on each toggle's closed latch, released while the
       forwarded clock is parked low. Two lanes' back ends started in
       opposite states give the same word clock and words with it, and 1 ns
       apart with 4 of 8 bits different without it (rx_back_start.sp at
       typical, build/run/rx_back_start-typical).

Path match
----------

path_match compares the clock path with the data path from the RX pads to the
samplers, deskew at mid code, and its row reads the magnitude over 10
mismatch samples at typical against 50 ps.

First attempt
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - path_match missed at one of its 10 mismatch samples, 52.1 ps at
       sample 2 (15.7 to 52.1 ps, 23.5 ps without mismatch; CI of 668bb3e,
       and ``signoff sim`` of the match bench in
       ``build/signoff/scratch-me.sim.match``). The sample's data fall came
       52 ps after its rise and its CKN leg 25 ps after its CKP leg.
     - The front end's stable trim loop added devices, so every device after
       it drew new mismatch (the release before gave 18.0 to 42.0 ps). About
       21 ps of the fall's lag was systematic, from the TX driver's slower
       falling edge.
     - The fifth round's TX driver, whose output PMOS turns off with the
       NMOS's turn-on, and the sampler that decides about a third sooner
       (Driver, sampler, front end and model, fifth round): 19.9 ps without
       mismatch and 14.5 to 43.0 ps over the 10 samples at typical, met
       (CI of 09315fd).

Second attempt
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the clock distribution, path_match missed at mismatch sample 9,
       53.7 ps (47.6 ps at sample 7, 42.6 ps at sample 5, 12.7 to 27.0 ps at
       the other seven; 23.3, 26.1 and 32.4 ps without mismatch at typical,
       slow and fast; CI of f998479).
     - In every sample the data path's fall came 35 to 38 ps after its rise
       through the channel (24.6 ps without mismatch), and sample 9's CKN leg
       came 32 ps after its CKP leg, so its CKN against rising data read
       53.7 ps.
     - The clock distribution itself was the attempt: a stage-for-stage copy
       of the spine driver in the data path, its dummies sized so that it
       follows the spine driver within 1 ps (Clock distribution). No other
       change aimed at path_match has a recorded run between CI of f998479
       and the third attempt.

Third attempt
~~~~~~~~~~~~~

The third attempt looked for the cause of the second attempt's miss. Every
figure here is from the schematic at typical. The runs are in
``build/run/pm-*`` and were made by hand outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Without mismatch the data path's fall into the samplers comes 24.6 ps
       after its rise (match bench). By stage, the front end gives 16.3 ps,
       the deskew line 5.4 ps, the taper 1.2 ps and the leaf 1.6 ps
       (``pm-wave-typical``, waveforms of the match deck).
     - The front end's split follows the level of the pad waveform against
       its own threshold, not only the crossing. Its threshold sits on the
       termination's mid-rail (593.1 against 593.0 mV, ``pm-fe/trip.sp``).
       Fed with the match bench's own pad waveform, the data path splits by
       18.3 ps, and by 32.1 and 4.5 ps with the waveform moved 10 mV up
       and down, about 1.4 ps a mV (``pm-fe``, ``pm-fe-off*``). The
       channel's DC loss lets the pad's level follow the recent bits: over
       the match bench's mission window the pad is high 56% of the time
       and averages 625 mV, while the same driver sending 1010 gives 582 mV
       and a split of -0.5 ps at the pad (rise_fall deck with the lane's
       driver in place of its 30 ohm source, ``pm-rf-tx-typical``).
     - Not mended. The front end's output NMOS at 1.1 um instead of
       0.85 um (the replica's at 4.4 um) brings the match waveform's split
       to 2.1 ps, but rise_fall reads -19.9 ps at typical and -20.3 ps at
       fast against its 15 ps row (``pm-rf-n1.1-*``), so the change only
       moves the split from one pattern to another. A front end with less
       delay (about 190 ps from pad to output today) would be less
       sensitive to the level.
   * - The split and the leg skew spread widely under mismatch: 21.1 ps and
       14.2 ps rms about their nominal values over the ten samples of CI.
     - With mismatch left on in one group of cells at a time (four seeds
       each, two for the TX; hand runs of the match deck with ``mm_ok=0`` on the
       other cells' devices, ``build/run/pm-GROUP-sSEED``), the rms moves of
       split and leg skew are: front ends and terminations 11.0 and 9.1 ps,
       deskew stages 6.2 and 5.3 ps, spine driver, taper, leaves and load
       cells 1.8 and 7.3 ps, TX cells, impedance replica and pads 1.3 and
       21.4 ps. The TX moves the leg figure because the legs are timed from
       the pads' differential crossing, which the TX clock's own edges
       shift. The groups' split figures add to about 13 ps against 21 ps,
       so the samplers and back end, which were not run alone, or the
       scatter of four seeds, carry the rest. The standard cells kept their
       mismatch in every run.
     - Not mended. No single group carries the spread, so no one cell's
       size would bring sample 9 under 50 ps.
   * - Moving the clock earlier against the data would centre the ten
       samples.
     - Sample 9 misses on CKN against rising data (+53.7 ps) and sample 5
       comes next on CKP against falling data (-42.6 ps).
     - Not made. The best common shift, about 6 ps, would leave the worst
       sample at 48.6 ps by the CI figures, too close to the limit to
       count as met once the draws move.
   * - The TX pad's falls leave 20.0 ps before its rises (tx_edge deck,
       ``pm-tx_edge-typical``), so the driver launches short ones.
     - The pull-down's gate rises fast through the 3 um PMOS stack of its
       NOR predriver, and the NMOS turns on before the PMOS has let go.
     - Trial only: the stack at 1.5 um gives 252.0 against 249.4 ps
       (``pm-txe-pc1.5``) but raises the RX pad's level and the RX split by
       3.9 ps. A balance capacitor on the pull-down drain equals the RX
       pad's slopes (3.25 against 3.26 mV/ps, ``pm-txe-cn6``) and leaves the
       split at 25.0 ps. Neither is in the cells.

Fourth attempt
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - path_match still missed at sample 9 (53.7 ps, CI of 9a3853f).
     - The two largest terms sat in the RX's input stage: the front end's
       level-dependent split and the clock pads' unterminated common mode
       (Front end, seventh round; Clock receiver and clock gate).
     - The two-inverter front end and the centre-tapped clock termination,
       with the clock gate and the match bench's per-pad references: 5.9 to
       15.9 ps over the 10 samples at typical, 11.0 ps without mismatch
       (``signoff sim`` of the match bench with its samples,
       ``build/signoff/pm4-samples``), met with 34 ps to spare. No common
       clock shift was needed.
   * - The match bench timed data from its pad at VDD/2 and the clock from
       the pair's crossing over 13 edges, so the TX's intra-pair skew entered
       the RX figure and the class means carried about 2.5 ps of window
       error. Its first rework found the first PRBS7 bit at the sampler 39 ps
       before the pad's and stopped.
     - The RX path swallows the short bit that the launch switch leaves, so
       a search that starts 1 ns after the switch lands on the wrong gap.
     - Each path is timed from its own pad's crossing of the undriven data
       pad's mid-rail over a balanced 27-bit window (4 edges in each class),
       the sampler's first bit searched from 300 ps after the pad's, and every
       window bit checked against the sequence. On the cells of the release
       before, path_match read 17.3 ps at typical against 22.9 ps on the old
       references (``build/run/matchref-new27-typical``,
       ``matchref-base-typical``).

Drawn cells
-----------

Entries in this section are from the first drawings of the sampler, the SR
latch and the delay inverter (``make gds-all``), checked by ``signoff run
--only drc,lvs`` on their own configurations.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS refused every cell before it compared a device.
     - The schematics carry their estimated wire loads as capacitors, which
       LVS counts as ideal elements.
     - ``make gds`` also writes ``build/lvs/CELL.spice``, the schematic
       without its ``wire_scale`` lines, and LVS reads that file. The lane
       still simulates the schematics with their wire loads.
   * - The two reference resistors were 103.18 um long in LVS against
       100 um in the schematic.
     - Each resistor is bent into eight stripes, and the extraction counts
       every bend at its centre line. Stripes of 11.865 um, which give the
       schematic's 51.5 kohm in the PCell, read 3.2% long.
     - Stripes of 11.47 um, which LVS reads as 100 um. The kit's model puts
       about 3% less resistance on them. Both resistors are equal, so the
       reference stays at half the supply.
   * - pSD spacing of 0.04 um under the resistors.
     - The resistors' implant ended 0.04 um above the substrate rail's tap.
     - Resistors moved 0.35 um up.
   * - SalBlock spacing of 0.34 um between the two resistors.
     - The gap was sized for the resistor bodies, not for their salicide
       blocks, which need 0.42 um.
     - Gap of 0.44 um.
   * - pSD spacing of 0.29 um between the precharge PMOS and the first
       buffer PMOS.
     - The buffers sat 4.4 um from the axis.
     - Buffers moved 0.1 um out.
   * - Cont enclosure by GatPoly short at the ends of the pair's gate straps.
     - The poly bars stopped at the outer gates' edges.
     - Bars extended 0.15 um past the outer gates.
   * - Metal1 area below 0.09 um2 on the enable switch's gate strap.
     - A rounding in the contact count put one contact on a bar that takes
       two.
     - Count taken with a small tolerance.
   * - Metal4 notches where the clock's jog met its via stack.
     - The jog was narrower than the stack's pad.
     - Jog and riser as wide as the pad.
   * - Metal1 notch at the delay inverter's middle-node via.
     - The via's Metal1 pad was turned across the 0.26 um bar.
     - Pad turned along the bar.

Delay match
-----------

delay_match, the row of ``signoff/delay_inverter.toml``, takes the data
path's delay inverter less the clock leaf, on the extracted cells, as the mean
and 3 sigma of 10 mismatch samples at each corner against 10 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The data path's delay inverter ran 4.3 ps ahead of the clock leaf at
       slow without mismatch, and the row's mean less 3 sigma of 10 samples
       reached -10.7 ps against 10 ps (extracted cells,
       ``build/signoff/delay_inverter``).
     - The data path's load (two samplers' inputs, the 3 um dummy gate in
       ``rx_data`` and 5 fF of wire) is lighter than a clock leaf's (a
       sampler's clock pin, the divider's and deserialiser's clock gates and
       8 fF).
     - Not mended (first attempt). A 4 um dummy takes 0.7 ps of the 4.3 ps at slow
       (``build/run/delay_match-dummy4u-slow``). The dummy is part of the
       lane's data path and was left as it is. The miss is listed in
       ``signoff/pending``.
   * - A larger dummy does not bring the delay match in at slow. With the
       data path's dummy at 5, 7 and 9 um the row reads -11.4, -10.8 and
       +12.4 ps (extracted cells, ``signoff sim`` of the match bench at slow
       on copies of the deck, ``build/signoff/dm_W.sim.match``).
     - The row takes, in each sample, the worse of the rising and the
       falling data edge against the leaf's rising edge. The data path's
       fall goes through the other device of each inverter than the leaf's
       rise, so the two differences part by 2.7 to 3.9 ps on average and by
       about 1.6 ps rms from sample to sample. Each difference alone spreads
       by 1.9 ps (rise) and 2.6 ps (fall) rms. Whatever the dummy, some
       samples pick the rise and others the fall, so the figure's 3 sigma
       stays near 10 ps.
     - Not mended (second attempt). The spread is the cell's own mismatch,
       which falls with the square root of its device area. A cell with
       twice the area would bring 3 sigma of each difference to about 4 to
       5.5 ps, but its first stage loads the spine twice as much, so the
       spine driver and its copy in the data path would be sized again.
   * - The row still read near 10 ps at slow with any single dummy
       (third attempt).
     - The figure's worse signed edge flips sign from sample to sample, so
       its set has two humps, and 10 samples leave its sigma uncertain by
       about a quarter.
     - The figure is each sample's larger edge magnitude over 30 samples,
       and the dummy is 7 um in both the bench and ``rx_data``, which puts
       every edge within 1.6 ps of the leaf without mismatch: +5.1, +7.1
       and +4.4 ps (mean plus 3 sigma) at typical, slow and fast
       (extracted, ``build/run/backcells-signoff-delay_inverter``).

Front end, seventh round
------------------------

The front end was rebuilt as two inverters with the pad on the first one's
gates, so that no input RC holds the pad's last level. The runs named here are
hand runs from the schematic with the extracted sampler, SR latch and delay
inverter, in ``build/run/fe2`` (sizing), ``build/run/fe-timing2-CORNER``
(``frontend_timing.sp``), ``build/run/rf-CORNER-W`` (``rise_fall.sp``) and
``build/run/xc-DECK-CORNER`` (crossed corners), unless an entry names another
folder.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The sixth round's front end took about 190 ps from pad to output,
       moved 0.25 ps a mV with the pad's starting level and had about
       7.7 mV of threshold sigma. It carried 11 of the 21 ps rms of
       path_match's split spread.
     - A 3 kohm input resistor into a gain-of-2 feedback stage put an RC on
       the pad's signal, which remembers the pad's last level, and its
       minimum-length devices set the threshold.
     - The pad drives a 6 um by 0.2 um NMOS and a 17.4 um by 0.15 um PMOS
       straight, into an output inverter. 94.7 and 97.1 ps (rise, fall) at
       typical, 0.139 ps a mV, split 2.4 ps; 119 and 120 ps at slow; 75.3
       and 79.3 ps at fast. frontend_offset reads -3.6 to +7.0, -2.3 to
       +7.9 and -6.0 to +5.6 mV at typical, slow and fast (10 samples,
       ``signoff sim``), inside the budget's 10 mV line with no trim.
   * - With both input devices at 0.3 um the trip point moved 15 mV against
       the termination's mid-rail between slow and fast.
     - The NMOS and PMOS trip points follow supply and temperature
       differently at equal lengths.
     - 0.2 um NMOS against 0.15 um PMOS in a 2.9 ratio: +0.5, +1.4 and
       -1.0 mV at typical, slow and fast (DC sweeps of 27 length and width
       pairs, ``fe2/*/grid.sp`` and ``grid4.sp``).
   * - At 4 um and 12 um the delay's slope against the pad's starting level
       reached 0.150 ps a mV at fast.
     - The first stage's own drain and the second stage's gate slow its
       output, so a slower pad edge costs more delay.
     - 6 um and 17.4 um: 0.13 to 0.145 ps a mV at the three corners, for
       about 71 fF of input capacitance over a 400 mV swing at typical
       (117 fF of Miller capacitance at the trip point alone), on top of the
       pad's 125 fF.
   * - With a 1.5 um output NMOS the whole data path's fall came 9 to 14 ps
       before its rise (rise_fall.sp at slow 14.0 ps against 15).
     - The path downstream was balanced on the sixth round's slower output
       edge.
     - 1.25 um. 1.2 and 1.3 um gave 5.0 and 4.3 ps at slow
       (``rf-slow-1.2u``, ``rf-slow-1.3u``).
   * - At the crossed corners the trip point sits +24.7 and +32.8 mV (sf
       cold and hot) and -20.4 and -17.9 mV (fs) from the mid-rail, and
       rise_fall.sp's split reaches 24.4, 28.0, 23.2, 13.5 and 15.4 ps at
       sf_cold, sf_hot, fs_cold, fs_hot and ff_hot (1.6 to 4.0 ps at the
       other three).
     - An inverter's trip point follows the NMOS against PMOS skew, which
       the replica loop used to take out.
     - Open. The replica loop did not move to the new stage (below). A
       per-lane offset trim found in training, or a light replica loop on
       the new stage, is the route; neither is built.
   * - The replica loop would have to be rebuilt for the new stage.
     - It cost 316 uA, a 2.9 pF capacitor and set the 22.9 ns wake, and
       added about 3.3 mV of sigma.
     - Dropped. The new stage alone meets the 10 mV line at typical, slow
       and fast. Its wake settles in 2.5 ns at typical (edges within 2 ps,
       ``fe7-wake-typical``). The planted fault frontend_replica_sink went
       with it.
   * - The first slip planted in the new stage, the input PMOS typed as one
       2.9 um finger, was not caught but crashed the offset bench.
     - The trip point fell beyond the bench's 80 mV ramp, so no crossing
       was found (``build/run/fault-fw-typical``).
     - The fault is the PMOS drawn with three fingers instead of six, -41.3
       mV at typical, which the offset row catches
       (``tests/faults/frontend_half_pmos.patch``).

Clock receiver and clock gate
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Each clock leg's pad rise at the data's mid-rail lagged the pair's
       crossing by 12 ps (CKP) and 19 ps (CKN) against 5.4 and 7.4 ps at
       the TX pads (design review, finding 29). The match bench's own
       references now show 9.8 and 17.2 ps (``build/run/matchref-new27-typical``).
     - A floating 100 ohm left the pair's common mode unterminated, so each
       single-ended front end tripped off its own pad's crossing of a level
       that the TX's imbalance moved.
     - Each pad 50 ohm (rsil, 4 um by 28 um) to a centre tap held by a
       9.6 pF MIM capacitor and biased by two 40 kohm rppd. path_match at
       typical without mismatch went from 19.6 ps (new front end, floating
       termination, ``build/run/cpu-match-treeB``) to 10.5 ps
       (``build/run/fe-match-typical``), both before the clock gate.
   * - After a park of both legs low the first clock edges moved by 120.6,
       274.3 and 143.8 ps at typical, slow and fast, and up to 375 ps at
       the crossed corners (``clock_wake.sp``, ``build/run/clock-wake-CORNER``
       and ``xc-clock_wake-CORNER``).
     - The tap follows the parked legs and recovers through the legs, the
       drivers and the line's skin branches: within 2 mV in 8.3 to 9.6 ns.
     - The TX runs the clock for one word before the wake token and the RX
       ignores that word. From one word after the restart every edge is
       within 1.2 ps of the steady state at the three corners and within
       1.52 ps at the crossed ones (row clock_wake_edges, 2 ps). Without the
       tap capacitor the first word moved by 67 ps (``cw_n.sp`` in
       ``clock-wake-typical``), but the common mode would again be
       unterminated.
   * - A gate after the clock front ends would add one or two gates that the
       data path lacks.
     - The plan needs every lane's divider to leave reset with its clock
       stopped even while the other die's clock runs.
     - The first stage of each spine driver is a NAND2 with the enable
       (2.6 um clock NMOS on top, 8 um enable NMOS at the rail, 5 um and
       1 um PMOS), and the data path's taper copy carries the same NAND2
       tied on. Both paths move by about 2.3 ps at typical; with the gate
       closed both spines hold low. An equal-device NAND2 had slowed the
       stage by 11 ps rising and the taper by 20 ps
       (``build/run/clockgate-sizing``).
   * - With the CKP and CKN spines 10 um apart the clock path runs 2.0 ps
       slower than the data path's copy at typical (path_match 22.9 to 24.9
       ps on the release before the new front end, ``clockgate-after-match``).
     - The legs switch in opposite directions, so their 0.86 fF a section of
       coupling (Magic's TopMetal1 side-wall rule at 10 um, an upper
       estimate) counts twice on each edge, and the copy has none.
     - Kept. It is inside path_match's room.
   * - back_start released one reset with the clock parked, so a lane whose
       reset came 1 ps after the clock's fall started two bits apart.
     - Nothing held the dividers' clock while their resets released.
     - back_start's running case: the clock runs from the start, the lanes'
       resets release 50 ps apart and the gate opens after both, 0 bits
       apart at typical (``clockgate-head-back_start``). The bench's gate
       opens at a fixed time, centred at typical only; the logic that
       retimes it is not built.
   * - back_start's running case failed at ss_cold_low (ss, 1.14 V, -40
       C), where no CKP edge came at the gate around the opening
       (``build/run/xc2-rx_back_start-ss_cold_low``, an earlier hand run).
     - The bench raised the enable at a fixed 2.757 ns. The deskew replica
       takes 576 ps (fast) to 978 ps (ss_cold_low) from the CKP front end
       to the gate, more than a half period, so that time lies in the CKP
       leg's low half at the gate only at typical, slow and fast
       (``build/run/gate-dev/CORNER``).
     - The slice's enable is now a request, and ``clock_gate_sync`` drives
       both leg buffers' enable. Two flops with the request as their reset
       are clocked on the CKP front end's rise through three 0.2 um long
       inverters, and a NAND2 with the request closes the gate 145 ps after
       it falls. The CKN front end carries an equal dummy, and the flops
       start open, so decks that tie the request high see their first clock
       edge as before. back_start raises the request at 2.5 ns in every case
       and reads 0 bits apart at typical, slow, fast
       (``build/signoff/gate-bs-CORNER``) and ss_cold_low
       (``build/run/gate-bs-ss_cold_low``). Its running case opens the gate
       224 to 267 ps after the gate's CKP fall at the three corners and 120
       ps after it at ss_cold_low, at least 213 ps before the next rise. On
       a slice with load cells alone the opening came 153 to 326 ps after
       the fall and 168 to 338 ps before the rise at the three corners and
       the ten crossed ones (``build/run/gate-dev/CORNER-0.2u``). At typical
       the leg skew stays 0.004 ps, the insertion delay grows by 2.7 ps
       (``build/signoff/gate-skew-typical`` against
       ``gate-base-skew-typical``) and the energy from 8.432 to 8.435 pJ/bit
       (``build/signoff/gate-power-typical`` against
       ``gate-base-power-typical``). The data path now carries the same tap
       and delay stage behind its front end, and the match bench without
       mismatch at typical reads path_rise_ckp -0.68 and path_fall_ckn
       -11.47 ps against -0.70 and -10.97 ps before
       (``build/signoff/gate-ms`` against ``ms-base``). The 66 new devices
       draw their own mismatch, so every later device's draw moves and the
       ten samples are a new draw: path_match 5.9 to 29.9 ps against 5.9 to
       15.9 ps, and ck_spacing -41.4 and +9.3 ps against -38.3 and +10.3
       ps. The lane at typical counts 0 errors in 128 bits
       (``build/signoff/gate-lane-typical``).

Sampler reference switch
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Without mismatch the sampler read 5.25, 3.75 and 7.0 mV of offset at
       typical, slow and fast (extracted).
     - The reference's enable switch sat in its lower leg alone and raised
       the reference by about 1 mV (1.5 mV of offset at typical). About 4 mV
       is the input pair's kickback on the data input through the bench's
       50 ohm source (0.75 mV from 0 ohm, 18 mV from 200 ohm), and about
       1 mV is the reference node holding part of each kick.
     - The switch at 16 um instead of 4 um, redrawn with eight fingers:
       4.25, 2.75 and 6.25 mV (``build/run/backcells-so-after-nominal``).
       A switch on each side of the reference read -14.25 mV
       (``backcells-so-split2-typical``) and was not kept. The kickback part
       is not mended, and the bench keeps its 50 ohm source.

Wake with the clock termination
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The clock termination's tap sits at the park level when the clock
       restarts, so the first clock edges move by 120 to 375 ps (Clock
       receiver and clock gate) and the token's first bits could read as
       idle.
     - In idle the tap follows both legs, parked low.
     - The TX sends one word with the clock running and every lane and
       Valid held low before the token, also for a request on the last hold
       word, and the RX ignores Valid on the word after its eight hold words.
       The model's wake goes from 10 to 11 word clocks at typical, slow and
       fast (model on the committed tables, ``build/run/wake-model-tables``),
       with 0 bit errors. The RX finds that word by counting from its idle
       entry, so a Valid word misread so as to delay the entry by one word
       would make it skip the token; no run covers that.

Lean slice logic and the flow
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The shared PRBS checker locked for one word clock on each lane and
       then lost the lock, so every lane failed its check in the slice test.
     - A word taken out of lock had been made to count 16 errors, and the
       lock-loss test read the same held count for the first word after
       lock.
     - The lock-loss test reads the held word's own errors; only the error
       count adds 16 for a word taken out of lock.
   * - After the tree was built the flow repaired for over 600 passes at
       -1.24 ns on the reset's recovery at the RX gearboxes' flip-flops
       (``build/run/flow-a1``, stopped by hand).
     - ``rst`` was budgeted against the RX word clock, which comes from the
       gearbox divider about a divider and a tree later than the 250 MHz
       clock that the gearboxes use.
     - ``rst`` is released while the clocks are parked, as the dividers
       need, so its release is bounded to one word clock without a recovery
       check against a running clock.
   * - With the input register the RX turns its lanes on one word clock
       later after the wake token (W + 6), which leaves 24 ns before the
       first data word reaches its pads, against 32 ns before.
     - Every decision, the token's too, now waits for the registered word.
     - Kept, with the four-word preamble. The front end settles within
       7.2 ns at the specification's corners and within 24.1 ns at sf_hot
       (``wake_settle`` in the pending list).
   * - The flow's global routing repaired timing for 9 to 11 minutes on
       -0.2 ns (``build/run/flow-a2`` to ``flow-a4``): the lanes' slips into
       the RX gearboxes, the calibration comparator's input into the search,
       and the trainer's and alignment's decisions after the lane mux.
     - The slip has half a word clock less the word clock's divider and
       tree; the comparator input had the port budget in front of 15 levels
       of logic; the lane mux, its select tree and the decision logic shared
       one word clock.
     - Two gearbox periods for the slip (alignment skips five words after a
       change), the comparator's decision registered once, and the visited
       word held one word clock before the decisions, the marker's end
       excepted. The final layout's slack at slow went to +0.42 ns with no
       repair after global routing (``build/run/flow-a5``, timed by hand
       with ``tx_clk`` defined as in the next entry).
   * - The final timing session stopped on ``check_setup``: the generated
       ``tx_clk`` at its port had no path from ``tx_clk250``.
     - The TX divider lies outside the logic.
     - ``tx_clk`` is a clock of its own at its port, rising with
       ``tx_clk250``.
   * - One Metal3 spacing violation between ``rx_clk250``'s port and VDD at
       the die's left edge stayed through 16 router passes
       (``build/run/flow-a5``), and again with the ports kept 20 um from the
       corners (``build/run/flow-a6``).
     - At the left and right edges every row's Metal1 rail has a via stack
       up to the power ring, and the pin placer put the Metal3 port beside
       one.
     - The ports go on the top and bottom edges only.
   * - The flow took 43 to 45 minutes on two threads (``build/run/flow-a5``),
       against 25 minutes in CI.
     - Pin access took about 4 minutes in each of global and detailed
       routing, the detailed router's first three passes took 6 to 8
       minutes each on Metal2 shorts and spacing, and the port at the left
       edge above cost 16 passes.
     - One free site either side of every cell (pin access 18 to 23 s), a
       layer adjustment of 0.5 on Metal2 so that long vertical runs go up to
       Metal4 (first pass 4 min 40 s with 3,245 violations, against
       7 min 32 s with 4,072), ports on the top and bottom edges, and no
       timing reports in the stages: 20 min 48 s with the load average near
       11 on 8 cores (``build/signoff/saulane.sim.flow``).
   * - The detailed route's antenna repair stopped the flow: the diode found
       no room (``build/run/flow-a6``).
     - The filler placed before detailed routing fills every free site.
     - After detailed routing the bench takes the filler out, repairs,
       places the filler again and routes again, up to five times.
   * - The flow's synthesis gave 10,944 cells against the plan's target of
       under 10,000 (``build/signoff/saulane.sim.flow``).
     - Each of the 18 RX gearboxes took its word from a 31-bit window
       through a 16-bit shifter, about 120 cells of logic a lane, and four
       PRBS generators served the lanes.
     - The gearbox delays its byte stream by the slip in two four-way stages
       and takes the word from the last two delayed bytes, with the same 40
       flip-flops. One generator feeds the four streams through a three-word
       delay line. The flow's synthesis gives 9,414 cells
       (``build/run/flow-trim``).
   * - Narrowing the calibration's and the alignment's counters to their
       limits, 15 flip-flops in all, raised the flow's cell count by 302
       cells for the calibration alone and by 119 for the alignment alone
       (``build/run/count-trim2a``, ``count-trim2b``).
     - ABC's speed script maps the flat design at once, so a small change
       can move the count by a few hundred cells either way.
     - The narrower counters are kept. Judge the count on the whole design
       in the flow's own synthesis, and keep a few hundred cells of headroom
       under the target.

Crossed corners, clock distribution
-----------------------------------

The clock distribution's three benches and the older deskew line, zcal and
clock-spacing decks were run once by hand at each of the eight crossed
corners, outside CI, from the schematic with this release's cells. No block
failed to work there: every deck ended without an ngspice error and found
every measure. The clock runs were made by ``make clock-corners`` with
``CLOCK_CORNERS`` set to four crossed corners, twice at once, which is what
``make clock-crossed`` runs in one go. The older decks ran by
``make deskew``, ``make zcal`` and ``make tx-spacing`` at each ``CORNER``.
Each run folder is ``build/run/BENCH-CORNER`` (``clock``, ``clock_pins``,
``back_start``, ``deskew_line``, ``zcal`` and ``tx_clock_spacing``), and
``make clock-corners`` keeps each bench's output beside it in
``build/run/BENCH-CORNER.txt``.

Every clock figure is inside the limit that its row holds at typical, slow
and fast. The first three lines are CI of f998479 with the same cells.

.. list-table::
   :header-rows: 1

   * - corner
     - leaf low (%), at most 10
     - leaf high (%), at least 90
     - leg skew (ps), at most 12.5
     - spread move (ps), at most 3
     - spine RC (ps), at most 2
     - load cell charge (%), within 10
     - back_start word bits apart, 0
   * - typical
     - -2.3
     - 103.5
     - 0.0
     - 0.2
     - 0.6
     - -0.8
     - 0
   * - slow
     - -2.6
     - 103.9
     - 0.0
     - 0.3
     - 0.6
     - 3.7
     - 0
   * - fast
     - -2.2
     - 103.0
     - 0.0
     - 0.3
     - 0.6
     - -0.7
     - 0
   * - sf_cold
     - -2.12
     - 103.58
     - 0.011
     - 0.26
     - 0.58
     - -0.67
     - 0
   * - sf_hot
     - -2.12
     - 103.58
     - 0.004
     - 0.26
     - 0.58
     - -1.09
     - 0
   * - fs_cold
     - -2.53
     - 103.27
     - 0.007
     - 0.24
     - 0.59
     - 0.68
     - 0
   * - fs_hot
     - -2.53
     - 103.27
     - 0.007
     - 0.24
     - 0.59
     - 2.95
     - 0
   * - ss_cold
     - -2.56
     - 103.86
     - 0.005
     - 0.25
     - 0.57
     - 0.97
     - 0
   * - ff_hot
     - -2.24
     - 102.97
     - 0.003
     - 0.25
     - 0.59
     - -1.27
     - 0
   * - ss_bcs
     - -2.56
     - 103.84
     - 0.029
     - 0.24
     - 0.57
     - 3.69
     - 0
   * - ff_wcs
     - -2.17
     - 103.00
     - 0.004
     - 0.25
     - 0.60
     - -0.68
     - 0

Note that the clock bench runs every corner at the drift bench's six supply
and temperature points with the corner's own process and passives, and adds
the corner's point with lane 0 on its back end. The leaf levels and the
spread move therefore come out the same at sf_cold and sf_hot and at fs_cold
and fs_hot, and ss_cold and ff_hot repeat slow and fast. The leg skew stays
under 0.03 ps because both legs are the same cells without mismatch, so no
corner can move it. The legs' mismatch is read by the match bench, which was
not run at the crossed corners. Without the common reset the two back ends'
words differed in 1 to 4 of 8 bits at every crossed corner, so back_start
still tells the two starts apart there. The clock bench took 154 to 216 CPU s
a corner, with two benches running at once and load averages of 7.0 to 14.2
read on the machine during the runs.

The older decks ran at typical, slow and fast in the same set of runs. The
calibration is without mismatch and gives the worse of the searches at 297
and 303 ohm. The clock-spacing deck has no row. Its figures are the mean
time from a CKP rise to the next CKN rise at the TX pads and the largest
launch error of a single data edge (the time to the next clock crossing less
250 ps).

.. list-table::
   :header-rows: 1

   * - corner
     - deskew step (ps), at most 15
     - deskew range (ps), at least 150
     - pull-up (ohm), 27 to 33
     - pull-down (ohm), 27 to 33
     - CKP to CKN at the TX pads (ps)
     - worst launch error (ps)
   * - typical
     - 10.7
     - 289.4
     - 30.3
     - 30.2
     - 489.5
     - -18.5
   * - slow
     - 14.0
     - 374.9
     - 30.9
     - 30.7
     - 481.1
     - -29.9
   * - fast
     - 8.0
     - 217.4
     - 30.5
     - 30.7
     - 490.0
     - -13.7
   * - sf_cold
     - 11.0
     - 283.0
     - 30.8
     - 30.6
     - 483.8
     - -17.1
   * - sf_hot
     - 11.2
     - 286.5
     - 30.2
     - 30.6
     - 472.5
     - -25.0
   * - fs_cold
     - 10.4
     - 286.3
     - 29.8
     - 29.8
     - 495.7
     - -14.2
   * - fs_hot
     - 10.6
     - 290.3
     - 31.0
     - 31.3
     - 489.7
     - -21.8
   * - ss_cold
     - 13.7
     - 368.1
     - 30.6
     - 30.5
     - 489.8
     - -18.3
   * - ff_hot
     - 8.2
     - 221.1
     - 31.0
     - 31.5
     - 480.9
     - -19.9
   * - ss_bcs
     - 9.8
     - 264.5
     - 30.1
     - 30.0
     - 481.1
     - -29.3
   * - ff_wcs
     - 11.6
     - 310.0
     - 30.1
     - 30.2
     - 490.1
     - -13.6

The deskew and calibration figures are inside their rows' limits at every
crossed corner, and the three corners repeat CI of f998479's deskew figures
to 0.1 ps. The one miss is the leg spacing at the TX pads, 472.5 ps at
sf_hot against 489.5 ps at typical, which ``ck_spacing_slow`` in
``signoff/pending`` already lists. The data lane's odd bits carry the same
buffer offset, so the mean launch error at sf_hot is -9.0 ps on CKP edges and
-4.9 ps on CKN edges. The calibration's 10 mismatch samples were not run at
the crossed corners.

Track lane at three corners
---------------------------

The runs are hand runs of ``make lane-track`` and ``make lane-track-pattern``
from the schematic with this release's cells, in
``build/run/lanevar-track-CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At the model's Track code the rising edges reach the sampler 8.0,
       19.1 and 10.6 ps ahead of its decision point at typical, slow and
       fast, against deskew steps of 10.0, 12.0 and 7.7 ps, and every CKP
       vote is late.
     - Not established. The data path under 1010 is 2.8, 5.2 and 1.0 ps
       faster on rising edges than the model's 1010 term, so most of the
       offset lies outside the data path, in the same direction as the
       model's late margin against the transistor lane.
     - Open (``track_lane_transistor``). No cell was changed.

Planted fault on a model row
----------------------------

A planted circuit fault should make a model row fail, so that the model's
rows are shown to see a circuit slip. The model's margins hold about 0.41 UI
against 0.15, and the deskew reach (about 136 ps either way at typical) takes
in any common clock shift modulo one UI, so only a sampler clock about half a
period off fails them. char_clock refuses clock edges that are not steady,
and a refused characterisation is a crash, which is no catch. None of the
first three attempts has a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First attempt: the CKN clock buffer fed from the CKP receiver's
       output. char_clock refused the supplies for want of steady clock
       edges, and the model on hand-shifted tables gave a late margin of
       -0.705 UI.
     - The slip stops the characterisation before the model runs.
     - None. No recorded run.
   * - Second attempt: 30 fF on the CKN receiver's output moved the leg by
       65 to 105 ps with 10.9 ps of spread, and char_clock refused it.
     - As in the first attempt.
     - None. No recorded run.
   * - Third attempt: a two-stage clock buffer moved the clock by -375 ps.
     - That is +125 ps modulo one UI, inside the deskew reach, so training
       takes it in.
     - None. No recorded run.
   * - Fourth attempt, on the clock distribution: one leg's spine driver
       with its last stage a decade small (3.2 and 7 um), or its third stage
       at 1.25 and 2.75 um, parted the legs by 173 and 159 ps at typical
       (clock bench by hand at typical, schematic, in temporary folders that
       were not kept). On the model bench at slow the slipped leg's edges
       were 28.7 ps unsteady at 1.14 V and -40 C, or missing, and char_clock
       refused them again.
     - A decade slip in one stage slows the leg's edges so much at the cold,
       low-supply point that the characterisation cannot time them. At
       typical the margins would fall by about half the skew, to about
       0.19 UI, which is an estimate and was not run.
     - The decade slip is kept as the planted fault ``clock_leg_slip``,
       which the clock bench's ``clock_leg_skew`` row catches (173 ps
       against 12.5 ps) in every CI run. No fault aimed at a model row is
       built (``fault_circuit_model``).
   * - Fifth attempt, on the data path: the last stage of ``data_taper``
       a decade small (0.2 and 0.44 um for 2 and 4.4 um). The model bench
       at typical gave margins of 0.349 and 0.470 UI against 0.389 and
       0.466 UI in CI of 2aeecbf, and then failed its wake case, with no
       right word within 1000 word clocks of the wake request, so the bench
       exited without figures (``build/signoff/fm-taper``, schematic).
     - The slower edge into the delay inverter costs the early side about
       20 ps, far from the 0.26 UI that the row needs, and the wake case
       fails first.
     - None kept.

Deskew step at slow, low supply and cold
----------------------------------------

The runs are hand runs of ``deskew_line.sp`` from the schematic with the
extracted delay inverter, at ss with wcs passives, 1.14 V and -40 C
(``ss_cold_low`` in ``tools/corner_header``), unless an entry names another
corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The largest step was 15.25 ps, code 1 to 2 (rising), against 15 ps,
       with 411 ps of range (``signoff sim`` at slow with temp=-40,
       ``build/run/dsk29-slowcold``). The same bench gave 13.7 ps at slow and
       7.9 ps at fast.
     - Each unit's step is its own RC term plus a rise in the next stage's
       delay as this node's edge slows, and that second term is the larger
       one at this corner (6.3 and 7.9 ps for the first unit of stage 1,
       ``build/run/dx``). It grows less than linearly with the node's load,
       and most where the reading inverter has the least overdrive, so the
       first unit of each stage stepped 14.7 to 15.3 ps and the last 12.6 to
       12.8 ps.
     - Unit widths graded 1.63 to 1.93 um in the code's order with the same
       total, so the steps lie within 12.7 to 14.0 ps: 13.94 ps largest step
       and 411 ps of range here, 9.73, 12.48 and 7.40 ps at typical, slow and
       fast with the ranges unchanged (286, 370 and 215 ps), and the reach
       above code 24 at fast from 46.7 to 49.3 ps
       (``build/run/var/grade-CORNER``, ``base-CORNER`` before). At the ten
       crossed corners the steps are 7.2 to 13.9 ps and the ranges 207 to
       411 ps (``build/run/g29-deskew-CORNER``). The case is kept as the own
       row ``deskew_step_cold``.
   * - Input inverters of twice the width (4 and 8.8 um) or a predriver of
       half (2 and 4.4 um) gave 14.68 and 14.48 ps.
     - Both cut every step and the range together, by 10% at fast for the
       wider inverter, and left the first units the largest.
     - Not kept (``build/run/var/inv2x-CORNER``, ``pre_half-CORNER``).

Clock spacing at the samplers
-----------------------------

The row is ``ck_spacing``: CKP rise to the next CKN rise at the samplers
within 12.5 ps of 500 ps, mean and 3 sigma of the match bench's ten typical
samples. The figures are from the schematic with the extracted sampler, SR
latch and delay inverter.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First attempt: the spacing was 481 ps at the TX pads at slow (see
       Lane bench and TX).
     - The kit buf_4 on each select clock delays a rise more than a fall.
     - A balanced two-stage buffer, taken out after 3 of 10 typical
       samples lost a training edge at the TX pads. No kept run.
   * - -38.3 and +10.3 ps, mean -14.0 and sigma 8.1 ps over the ten
       samples, -14.3 ps without mismatch (``build/signoff/ms-base``,
       the same figures as CI of 2aeecbf).
     - Split per sample into the TX pads' spacing (the spacing plus the
       RX leg skew) and the RX leg skew: the TX part has a mean of -11.9
       ps and a sigma of 4.9 ps, and the RX part a sigma of 4.3 ps, with
       11.9 ps in sample 3.
     - Second attempt, below.
   * - Second attempt: the kit buf_4 on the divider clock, both clock legs'
       selects and the lane's two select clocks replaced by one cell of
       two inverters at the same 2.2 to 1 ratio (1.5 and 3.3 um, then 4 and
       8.8 um). The TX pads read 501.6, 499.1 and 498.7 ps at typical, slow
       and fast against 489.0, 480.0 and 489.7 ps with buf_4
       (``build/run/dcd-e-CORNER`` against ``dcd-d-CORNER``,
       tx_clock_spacing.sp), and the launch figures did not move. The match
       bench gave -1.5 ps at typical without mismatch, and over nine
       samples a mean of -1.4 ps and a sigma of 8.0 ps, so -25.4 and +22.6
       ps (``build/signoff/dcd-ms``). Sample 8 stopped on a TX edge
       with no clock crossing.
     - The buffer took out the systematic part but not the random part:
       the TX part's sigma stayed 4.6 ps, so it lies in the select, latch,
       mux and driver legs, and the RX part's is 4.7 ps. In sample 8 the
       lane's odd latch closed on the training select's fall just as the
       500 MHz odd bit changed, and the first odd bit left as a 310 ps runt
       at 5.05 ns (``build/run/dcd-s8``). The run without mismatch
       caught that bit one select period later (``build/run/dcd-n0`` of the
       same buffer), and with buf_4 none of the ten samples left a runt
       (``build/signoff/ms-base``), so the margin is small in both.
     - Not kept. Meeting the row needs the random part cut to about a
       third: a trim on one leg set from both edge directions sees the RX
       part but not the TX part, which the lane's own select shares only in
       its systematic part. The training launch's race between the odd bit
       and the select's fall is listed with the row.

Bench cost
----------

These trials cut the CPU of the benches that CI runs. Each was measured on
the extracted sampler, SR latch and delay inverter with the other cells as
schematics, in hand runs or ``signoff sim`` at a load of 4 to 7 on 8 cores,
against a reference of the same deck with a finer step where edges could
move. Run folders are under ``build/run``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane's one-point characterisation, first try: the clock deck ran
       the corner's supply alone, the legs moved by 1.07 and 1.70 ps at
       typical, and the trained deskew code moved from 22 to 23 at typical
       and from 22 to 20 at slow (``lanecut-new-typical``,
       ``lanecut-new-slow``; both lanes still ran 0 errors in 128 bits).
     - ngspice shares its time steps over the three supplies of one deck,
       so a one-supply deck takes other steps, and training on the model is
       that sensitive. With one supply the deck's ``estimates`` vector also
       became a scalar and failed at slow.
     - The one-point run keeps all three supplies at the corner's
       temperature and keeps the corner's row. Its tables equal the full
       grid's rows at typical and slow (``lanecut-final-CORNER`` against
       ``lanecut-base-typical`` and ``lanecut-charfull-slow``).
   * - Leaving both 1.20 V points out of the drift bench read 11.36 and
       16.32 ps at typical and slow, not 11.48 and 17.96 ps
       (``driftcut-base-CORNER``).
     - At -40 C the falls' delay dips at 1.20 V (208.98, 207.26 and
       211.26 ps at slow for 1.14, 1.20 and 1.26 V), so 1.20 V is the
       span's low end at slow and typical.
     - Only 1.20 V at 125 C is left out, where the delay falls with supply
       at every corner. The bench costs 15 to 20% less a corner.
   * - A 20 ps step in the drift deck moved the sampler's edges 4.4 to
       7.4 ps from a 2 ps-step reference at slow, 1.14 V, 125 C, for 15%
       fewer iterations (``driftcut-exp-slow``).
     - Past the 10 ps limit the step is set by truncation error and the
       edges drift together.
     - Kept at 10 ps, where the edges lie 1.5 to 2.4 ps late against the
       reference and the delays that the row reads within 0.8 ps.
   * - A 1 Tohm shunt on every node cut the drift deck's operating point
       from 2,848 to 1,670 iterations but settled the TX divider in its
       other state (``driftcut-exp-slow``).
     - The TX clock divider is bistable, and the route to the operating
       point picks its state.
     - The operating point is left as it was.
   * - The match deck's mode from a PWL source at 7.9 ns switched only
       38 ps after the clk250 rise at slow, lost a training edge, and read
       launch_train_ps 3.2 against 6.5 ps (``matchcut-slow``).
     - The clk250 rise moves with the corner, and a fixed time does not.
     - Two kit mode flops on clk250 make the switch. The words are PWL
       sources 1.7 ns clear of the retiming edge, with a check.
   * - Taking the word logic out of the match deck gave every design device
       other mismatch deviations for the same seed: sample 9 read 43.8 ps
       against 53.7 ps (``matchcut-s9new``), and a stand-in of four draws a
       transistor read 15.8 ps (``matchcut-s9draw``).
     - A sample's seed gives the devices their deviations in netlist order,
       24 draws a kit transistor.
     - Resistors that take 24 draws for each transistor taken out, in the
       same places, so every sample keeps its draws. Sample 9 reads
       53.75 ps (``matchcut-s9final``).
   * - Starting the match deck's divider in its other state made the pad
       fall at 1.35 ns, and the data delays moved by +3.8 and -4.0 ps
       (``matchcut-t10``).
     - The serializer's operating point then had both halves low.
     - ``.ic`` on the lane's eight retiming flops at 1
       (``matchcut-n10``, data delays within 0.02 ps).
   * - The match deck's operating point by source stepping started the
       serializer's last latch low, and sample figures moved by up to 8 ps
       (``matchcut-n6s``).
     - As in the entry above.
     - Not adopted. With one more ``.ic`` it matched to 0.007 ps
       (``matchcut-n6s2``), but it saved 6% and was not run at the other
       corners and samples.
   * - The match deck at a 10 ps step put its edges 3.2 to 3.4 ps from a
       2 ps run, 20 ps 6.8 ps, Gear at 10 ps 7.8 ps
       (``matchcut-r2short``).
     - The old deck's 10 ps step already missed the 2 ps comparison.
     - 6 ps, within 1.25 ps of the 2 ps run. Without KLU the operating
       point was faster but each transient iteration 19% dearer
       (``matchcut-tr3A``, ``matchcut-tr3B``), so KLU stays.
   * - Power decks with a 50 ps step saved nothing and moved the sckn edges
       by up to 9.7 ps, and with trtol=14 they saved 9% but moved sckn by
       6.5 ps and the data pad by 4.0 ps (``midbench-power-trial``,
       ``midbench-power-trtol``).
     - Both decks are held by truncation error, not by the 20 ps step.
     - The decks keep ``.tran 20p`` and the default trtol, and stop at
       23 ns, just after the window.
   * - Back-start runs with a 20 ps step moved clka, ckpa and the word bits
       by up to 5.3 ps (``midbench-back-trial``).
     - The back end's edges need the 10 ps step.
     - The runs keep 10 ps and stop at 15.1 ns, just after the words are
       read.
   * - The calibration search with xtrtol=7 stopped on a timestep too small
       in the zq pad's ESD diode in typical sample 3, and with xtrtol=3
       sample 1's search ended one code off
       (``build/signoff/saulane.sim.zcal-s3new``).
     - The comparator's decisions near its threshold move with the step
       control, by up to 100 ps.
     - The search keeps trtol at 1 and stops 4 ns after done.
   * - The sampler's fine pass with a 10 ns hold read sample 2's rising trip
       0.5 mV low, and a 13 mV fine falling ramp left slow's coarse trip
       3.25 mV high and failed (``midbench-sampler-ref-s2``).
     - The kickback takes the reference about 17 mV low at the first clock
       edges, and it settles over some 40 ns.
     - The fine pass holds 30 ns before its rising ramp and 14 ns before its
       falling one, and runs 8 mV past the coarse trip. It matches the old
       deck at 14 points.
   * - The front end's ramp in 100 and 50 ps steps moved the rising
       crossings by up to 2.96 ps against a 10 ps step
       (``midbench-frontend-ref``).
     - The crossing is read between steps.
     - 20 ps steps, within 1 ps at every corner tried.
   * - CI of a94387f took 3,846 s against the 60 minutes that the release
       holds CI to.
     - The machine ran about twice as slow as for CI of 9a3853f (the
       unchanged zcal bench 1,315 against 542 CPU s), the release added a
       27-bit match window, back_start's running-clock case and two short
       benches, and back_start's chain started 48 minutes in.
     - Not mended. back_start's row first among the project's own rows
       left CI of 5eb99a1 at 3,828 s, because its chain still starts behind
       the locked rows' runs (``ci_time`` in ``signoff/pending``).
