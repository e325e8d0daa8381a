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
     - Open. The specification's 150 ps is met.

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
     - Open. The input pair and the latch devices need more area, and the
       lane must be run again after the change.
   * - The odd stream had 184 ps of setup at its CKP capture.
     - The odd decision arrives about 305 ps after its CKN edge.
     - The shift registers run on CKP delayed by about 170 ps, 368 ps of
       setup.
