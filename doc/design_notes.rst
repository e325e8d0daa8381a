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
