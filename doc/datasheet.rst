saulane datasheet
=================

saulane is one slice of a die-to-die PHY for chiplets on an organic package,
on IHP SG13G2 1.2 V CMOS. A slice carries 16 single-ended data lanes, a Valid
lane and a Track lane at 2 Gb/s NRZ, and a differential forwarded clock at
1 GHz. Clocking is half rate. The even sampler fires on the rising edge of the
CKP leg and the odd sampler on the rising edge of the CKN leg. The TX launches
the clock 250 ps (0.5 UI) after the data, and the clock and data paths are
built from the same cells so that they match at the sampler and move together
with supply and temperature. There is no equaliser. The logic calibrates the
driver impedance against an off-chip 300 ohm resistor, centres every lane's
deskew code on its own edges, and the Track lane keeps the codes centred in
the background while data flows.

The supply is 1.2 V within 5% and the junction temperature range is -40 to
125 C. The channel behind every lane figure is the project's own model of a
25 mm 50 ohm build-up stripline with two coupled neighbours, about 5 dB of
loss at 1 GHz and 125 fF of pad capacitance at each end. No compliance with a
standard is claimed.

Every figure below names its source and its run. The source is the model (the
C++ slice model around the Verilated logic), the schematic (hand-written
ngspice netlists with estimated wire loads at ``wire_scale = 1``), the channel
model, the logic, or the extracted layout. The sampler, the SR latch and the
delay inverter are drawn, and every bench of the slice simulates their
extracted netlists (capacitance only) with the schematics of the other cells,
which the source column calls the schematic and extracted layout.

Block diagram
-------------

::

   TX die                                                                 RX die
    tx_word 16b --> tx_gearbox 16:8 --> 8:1 latch-mux --> tx_driver 30R --> pad
    @125 MHz         @250 MHz           serialiser        5b pull-up,        |
                                           ^ last select  5b pull-down       | 25 mm stripline,
    clk0  1 GHz --> tx_divider /2 /4 /8    | tx_clock_select (0 or 90 deg)   | two neighbours
    clk90 1 GHz --> tx_clock_select --> replica tx_mux2 --> tx_driver --> txckp/txckn
                                                                             v
    rx_word 16b <-- rx_gearbox 8:16 <-- rx_deserializer 2:8 <-- sr_latch <-- sampler x2 <-- delay_inverter
    @125 MHz                              ^ rx_divider (reset)     ^ CKP, CKN           <-- data_taper
                                                                   |                    <-- deskew_stage x4
                                                  18 lanes' leaves |                    <-- rx_frontend
    rxckp/rxckn --> clock_receiver --> clock_buffer --> spine --> delay_inverter        <-- rx_termination 50R
                    (50R a leg to a    (RC replica,    (centre-     per lane and leg
                     centre tap on      NAND2 gate,     tapped,
                     9.6 pF)            spine driver)   CKP and CKN
                                                        10 um apart)

The Track lane leaves through the same 90 degree path as the forwarded clock
and is received like a data lane. The Valid lane is a data lane whose words
carry Valid. The impedance calibration replica (``zcal_replica``) is one tenth
of the driver with the same codes and compares its node against VDD/2.

Clock distribution
------------------

The clock receiver terminates each clock pad as a data pad is terminated,
with 50 ohm of rsil to a centre tap. Two 40 kohm rppd legs hold the tap at
mid-rail and 9.6 pF of MIM holds it to AC ground, so the pair sees 100 ohm
differential and each leg sees 50 ohm, as a data pad does. Each leg then
passes a front end like the data lanes' and a replica of the deskew line at
code 16, and then a spine driver of four stages
that drives the leg's spine from its centre, between lanes 8 and 9. The spine
is assumed in TopMetal1, 2 um wide and 990 um long across the 18 lanes at a
55 um pitch. Every lane takes each leg from its own leaf, a ``delay_inverter``
cell on the spine, which drives the lane's sampler, divider and deserialiser
clock pins (about 36 fF a leg). Every data path carries a copy of the spine
driver (``data_taper``) and its own ``delay_inverter`` after the deskew line,
so that the data and clock paths have the same gates and follow each other
over supply and temperature. The Track lane sits next to the tap, on lane 9,
so that its leaf and the far lanes' leaves differ only by the spine's RC.
The CKP and CKN spines run 10 um apart, and their coupling is part of the
spine model. The data path's copy has no such coupling, so the coupling
makes the clock path alone about 2 ps slower at typical (schematic,
``build/run/clockgate-after-match`` against ``clockgate-before-match``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Note
   * - Clock termination
     - 50 ohm a pad to the centre tap
     - tap held by 9.6 pF of MIM and two 40 kohm rppd legs to the rails
   * - Spine driver stages
     - 4, fanout about 2.5
     - first stage the clock gate, a NAND2 (clock 2.6/5 um, enable 8/1 um),
       last 32/70 um
   * - Spine
     - 990 um, 0.2 fF/um
     - TopMetal1, 0.018 ohm a square, driven from its centre
   * - Spine spacing
     - 10 um, 0.86 fF a 55 um section
     - CKP to CKN, edge to edge, coupling an upper estimate from the kit's
       side-wall extraction rule
   * - Leaf
     - 2/4.4 um, then 6/11 um
     - the same cell ends every data path
   * - Clock pins a lane and leg
     - about 36 fF
     - sampler tail, reset devices, divider and deserialiser inverters, wire

Your integration must start every lane's divider in one state. The first
stage of each spine driver is the RX clock gate, a NAND2 on the gate's
enable, and the data path's copy carries the same NAND2 with its enable tied
on. While the enable is low both spines, and so every lane's clock pins, are
held low. The enable comes from ``clock_gate_sync``, which takes the slice
logic's request (``request`` of ``rx_clock_slice``) and raises the enable in
the CKP leg's low half at the gate, one to two clock periods after the
request rises, and drops it about 145 ps after the request falls. The slice
logic holds every lane's divider reset (``rx_back_reset``, to ``rx_back``'s
``rst``) for four TX word clocks after its own reset and raises the request
(``rx_clock_request``) four word clocks after releasing it. The dividers then
start on one edge whether or not the other die's clock is running, and they
hold their state through every park, so the words of all 18 lanes change at
one phase of the RX word clock. The synchroniser's tap on the CKP front end
and an equal dummy on the CKN front end are copied onto the data front end,
so the three front ends carry the same load. The back_start bench raises the
request from a bench source at 2.5 ns in each case.

Ports
-----

Pads and clocks of the slice. Data pads are single-ended.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Description
   * - ``txd[15:0]``, ``txvld``, ``txtrk``
     - out, pad
     - Data, Valid and Track lanes, 30 ohm push-pull
   * - ``txckp``, ``txckn``
     - out, pad
     - Forwarded clock, 1 GHz differential
   * - ``rxd[15:0]``, ``rxvld``, ``rxtrk``
     - in, pad
     - Terminated in 50 ohm to VDD/2 (100 ohm of rsil to each rail), off in
       idle except on Valid
   * - ``rxckp``, ``rxckn``
     - in, pad
     - 50 ohm of rsil from each pad to a centre tap held at mid-rail, 100 ohm
       differential, always on
   * - ``zq``
     - analog
     - Off-chip 300 ohm 1% resistor to VSS
   * - ``clk0``, ``clk90``
     - in
     - 1 GHz quadrature clocks from the PLL, which is outside the slice
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V within 5%

Ports of the slice logic (``rtl/slice_logic.sv``). The RX half runs on ``clk``,
the RX word clock divided from the forwarded clock, and the TX half on
``tx_clk``, the TX word clock from the PLL divider. Both are 125 MHz. Lane 16
is Valid and lane 17 is Track wherever a port has 18 entries.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Direction
     - Description
   * - ``clk``, ``tx_clk``, ``rst``
     - in
     - RX and TX word clocks, asynchronous reset. Release ``rst`` while the
       RX clock gate is closed or the forwarded clock is parked, and while
       the TX divider is parked, so that every lane's gearbox divider starts
       on the same edge.
   * - ``tx_word[15:0][15:0]``, ``tx_valid``
     - in
     - Your TX words for the 16 data lanes, and Valid. A word is taken only
       while ``tx_ready`` is high. Valid low for four words enters idle, and
       Valid high again wakes the link.
   * - ``tx_ready``
     - out
     - High once the mission launch has sent its PRBS and marker words, and
       low from the fourth low Valid word until the wake preamble ends
   * - ``tx_lane_word[17:0][15:0]``
     - out
     - Words to each lane's ``tx_gearbox``
   * - ``tx_train``
     - out
     - Launch select, high for the 90 degree training launch
   * - ``tx_clock_park``
     - out
     - Parks both forwarded-clock legs at one level
   * - ``rx_word[17:0][15:0]``
     - in
     - Words from each lane's ``rx_gearbox``, registered once on ``clk``
       before any decision
   * - ``rx_data[15:0][15:0]``
     - out
     - Your RX data, the data lanes' registered words, to be taken while
       ``rx_valid`` is high. Both come one word clock after the gearbox's word.
   * - ``rx_valid``
     - out
     - Trained, out of idle and wake, and the registered Valid word high
   * - ``rx_slip[17:0][3:0]``
     - out
     - Bit slip of each ``rx_gearbox``, set by word alignment
   * - ``deskew_code[17:0][4:0]``
     - out
     - Deskew code of each lane, decoded to unit enables by
       ``deskew_decoder``
   * - ``rx_lanes_on``
     - out
     - Enables the data and Track lanes' terminations and front ends
   * - ``rx_back_reset``
     - out
     - Divider reset of every lane's back end, high from reset for four TX
       word clocks
   * - ``rx_clock_request``
     - out
     - Request to open the RX clock gate, raised four TX word clocks after
       ``rx_back_reset`` falls
   * - ``zcal_comp``
     - in
     - Decision of the replica's comparator
   * - ``zcal_swap``, ``zcal_pulldown``
     - out
     - Comparator input swap and pull-down phase of the replica
   * - ``zcal_enable``
     - out
     - Turns the replica legs and comparator on while a calibration runs
   * - ``pu_code[4:0]``, ``pd_code[4:0]``
     - out
     - Driver pull-up and pull-down codes, shared by every TX lane
   * - ``sb_req``, ``sb_ack``
     - out, in
     - Sideband request for the far TX's mission launch, and its
       acknowledge
   * - ``tx_mission_req``, ``tx_mission_ack``
     - in, out
     - The far RX's request for this TX's mission launch, and the
       acknowledge
   * - ``trained``, ``zcal_fail``, ``track_locked``, ``track_saturated``
     - out
     - Status flags
   * - ``lane_timeout[17:0]``
     - out
     - Time-out flag of each lane, bit 17 for Track lock
   * - ``reg_addr[7:0]``, ``reg_wdata[15:0]``, ``reg_write``, ``reg_rdata[15:0]``
     - bus
     - Register block on ``clk``

The sideband that carries ``sb_req`` to the far die's ``tx_mission_req`` and
``tx_mission_ack`` back to ``sb_ack`` is outside this IP. The model connects it
with a latency of 3 word clocks each way.

Registers
---------

Reads are registered, so ``reg_rdata`` shows the address given at the previous
``clk`` edge. Unmapped addresses read 0. Lane numbers run from 0 to 15 for
data, 16 for Valid and 17 for Track.

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Address
     - Access
     - Contents
   * - 0x00
     - RW
     - Bit 0 restart from calibration (write 1, reads 0), bit 1 PRBS15 (0 is
       PRBS7), bit 2 deskew override, bit 3 impedance override
   * - 0x01
     - RO
     - Status, see below
   * - 0x02, 0x03
     - RO
     - ``lane_timeout[15:0]`` and ``lane_timeout[17:16]``
   * - 0x04
     - RO
     - Pull-up code [4:0], pull-down code [12:8]
   * - 0x05
     - RW
     - Impedance override, pull-up [4:0] and pull-down [12:8], reset 16
   * - 0x06
     - RO
     - Track code [4:0], Track offset [15:8] (two's complement)
   * - 0x07, 0x08
     - RO
     - Lanes 0 to 15, vote limit reached and PRBS check passed
   * - 0x09
     - RO
     - Valid lane, bit 0 vote limit reached and bit 1 PRBS check passed
   * - 0x0A
     - RO
     - Idle status. Bit 0 ``rx_lanes_on``, bit 1 RX idle, bit 2 RX waking,
       bits 15:8 idle entries since reset (saturating at 255)
   * - 0x0B
     - RW, RO
     - Bits 4:0, lane whose PRBS errors 0x60 counts (0 to 16, reset 0).
       Bits 12:8, read only, the lane that the eye trainer or the PRBS
       checker is on.
   * - 0x20 + n
     - RO
     - Lane n (0 to 17), output code [4:0] and trained code [12:8]. Track's
       trained code reads 0.
   * - 0x40 + n
     - RW
     - Lane n (0 to 17), deskew override code [4:0], reset 16
   * - 0x60
     - RO
     - PRBS errors of the lane chosen in 0x0B over its 32 check words,
       saturating at 65535. A word checked out of lock counts as 16 errors.
   * - 0x80 + n
     - RO
     - Lane n (0 to 17), ``rx_slip``. Track's reads 0.

The overrides take effect while their bit in 0x00 is set. The deskew override
applies to all 18 lanes at once. The idle entry count is cleared only by
``rst``, not by a restart. PRBS is checked by one checker that scans the
lanes in turn, with a pass flag for every lane (0x08, 0x09) and one full
error counter for the lane chosen in 0x0B.

Status register 0x01:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Bits
     - Contents
   * - 0
     - ``trained``
   * - 1
     - ``zcal_fail``
   * - 2
     - ``track_locked``
   * - 3
     - ``track_saturated``
   * - 4
     - ``sb_req``
   * - 5
     - ``tx_train`` of this die's TX, brought across to ``clk``
   * - 10:6
     - Step time-outs, from bit 6: calibration, sideband, eye barrier, Track
       lock, alignment
   * - 11
     - Calibration busy
   * - 15:12
     - Sequencer state: 0 start, 1 calibration, 2 waiting for the training
       launch, 3 eye training, 4 Track lock, 5 mission request, 6 settle,
       7 PRBS check, 8 alignment, 9 marker end, 10 mission, 11 stopped

Modes
-----

Training
   After reset or a restart the TX sends 1010 on every lane on the 90 degree
   clock, so that each lane's edges arrive at its sampling instants. The
   even sampler then sits on the rising data edge and the odd one on the
   falling edge, and each lane's deskew code is moved until its early and late
   votes balance. The edge code found this way is the mission centre, because
   mission data leaves 0.5 UI before the clock. One eye trainer serves all
   lanes and trains them one after another, data lanes 0 to 15 and then
   Valid, while Track finds its own edge on its own loop.

Mission
   One sideband handshake switches the TX to the 0 degree launch. It sends a
   4-word guard, 1024 words of PRBS (PRBS7 unless 0x00 bit 1 is set), 384
   marker words (0xED14) and then your words. ``tx_ready`` rises after the
   marker words. One generator serves the lanes, and lane n takes its
   stream n mod 4 words late, so that neighbouring lanes differ. The Track
   lane keeps sending 1010 on the 90 degree path, and every net 64 of its
   votes move the Track code one step, which is added to every data lane's
   trained code. Each lane keeps its trained code and the Track offset apart
   and clamps only their sum to 0 to 31, so a clamp followed by reversed
   drift loses no steps. One adder visits the lanes' code registers in turn,
   one lane a word clock while Track counts votes, so a step reaches every
   lane within 21 word clocks and no code moves while the lanes are off. A
   clamp, or Track held at a rail, raises ``track_saturated``.

Idle
   The link enters idle after four words with Valid low. The RX turns off the
   data and Track lanes' terminations and front ends and keeps every code
   (impedance, deskew and Track offset). The Valid lane and the clock
   receiver stay on. The TX holds the data lanes and Valid low and keeps the
   forwarded clock running for eight more word clocks, because the RX sees the
   fourth low word a few word clocks after it was sent. Both clock legs then
   park low on a word boundary. With both pads low, about 30 uA flows through
   the centre tap's bias legs. Track is frozen and its vote count
   cleared while the lanes are off, and it resumes 9 word clocks after they
   are back on, because a disabled front end gives constant, one-sided votes.

Idle entry and wake, counted in TX word clocks. The RX events are those of the
logic bench (``idle_entry_and_wake``), in which the RX sees a word three word
clocks after it is launched and decides on it one word clock later, from its
input register.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Word clock
     - Event
   * - L - 4 to L - 1
     - Four words with ``tx_valid`` low
   * - L
     - ``tx_ready`` low. Data lanes and Valid held low, clock running
   * - L + 4
     - The RX counts its fourth low Valid word. ``rx_lanes_on`` falls and the
       idle entry count (0x0A) rises by one.
   * - L + 8
     - ``tx_clock_park`` high, both clock legs parked on a word boundary
   * - W
     - ``tx_valid`` high again, the wake request
   * - W + 1
     - Clock restarts. The clock word is sent, one word with Valid and the
       data lanes held low.
   * - W + 2
     - The wake token is sent, one word with Valid high and 1010 on the data
       lanes.
   * - W + 3 to W + 6
     - Preamble, four words with Valid low and 1010 on the data lanes. The RX
       turns its lanes on when it reads the token (W + 7 in the bench) and
       ignores Valid for four word clocks.
   * - W + 7
     - ``tx_ready`` high, the first word of yours is sent
   * - W + 11
     - The first word leaves the RX right, on ``rx_data`` with ``rx_valid``
       (``wake_word_clocks`` = 11)

The clock word is there because the first clock edges after a park move
while the clock termination's tap recovers from the park level. The tap
comes within 2 mV of its running level 9.0, 9.5 and 8.6 ns after the
restart at typical, slow and fast, and from one word after the restart every
clock edge is within 1.2 ps of its steady place (schematic,
``build/run/clock-wake-CORNER``). The RX ignores Valid on the word after the
eight hold words that it counts from its own idle entry, which is the clock
word whether or not the clock parked. A wake request on the last hold word
also goes through the clock word. A request earlier in the hold, before the
clock has parked, goes straight to the token and the preamble. The RX reads
Valid by a majority of the word's 16 bits, so a bit lost at the clock restart
does not hide the token. It clears its low-word
count on entering and on leaving idle, so preamble words never count towards
a new idle.

Training and calibration
------------------------

The sequencer (``train_seq``) steps through the stages below after reset or a
restart. Every limit is counted in word clocks of 8 ns.

.. list-table::
   :header-rows: 1
   :widths: 18 42 16 24

   * - Stage
     - What happens
     - Time-out (word clocks)
     - On time-out or failure
   * - Impedance calibration
     - Pull-up searched against ``zq``, then pull-down against the calibrated
       pull-up, each as a 5-bit binary search done twice with the comparator
       inputs swapped and the two codes averaged. Each trial waits 4 word
       clocks for the replica and comparator.
     - 1024
     - ``zcal_fail``, both codes held at 16. A search that ends at code 0 or
       31, or two swapped searches more than 14 codes apart, also fail. The
       sequencer goes on to training.
   * - Training launch
     - Waits for ``sb_ack`` low, so that the far TX sends 1010 on the 90
       degree clock
     - 256
     - Status bit 7, sequencer stopped, ``trained`` stays low
   * - Eye training, per lane
     - The lanes are trained one after another. The even edge is searched
       from code 16 and the odd edge from the even edge's code, in blocks of
       4 words (32 votes, counted by popcount) with 6 word clocks of settling
       after each step. An edge ends on a balanced block or a reversal, and
       the two edges are averaged to the nearest code.
     - 40 blocks an edge
     - The lane's vote-limit bit (0x07, 0x09) and ``lane_timeout[n]``
   * - Eye barrier
     - Every lane must balance or reach its vote limit before the launch can
       change, because the launch mode is shared by the slice. The time-out
       lets all 17 lanes use their vote limit on both edges.
     - 14,077
     - Status bit 8, the sequencer goes on
   * - Track lock
     - Track starts at code 16 and steps every 64 votes of its even sampler.
       Lock is declared at the first reversal of the step direction, and the
       data lanes then follow its steps.
     - 1024
     - ``lane_timeout[17]``, status bit 9. The data lanes never follow Track.
   * - Mission request
     - ``sb_req`` high, waits for ``sb_ack``
     - 256
     - Status bit 7, sequencer stopped
   * - PRBS check
     - 16 word clocks of settling, then one checker visits the lanes in turn
       at their centre codes. On each it locks for 8 words and checks the next
       32 (697 word clocks for all 17 lanes).
     - 1024
     - A lane with any error, or one whose checker has not locked, sets
       ``lane_timeout[n]``
   * - Word alignment
     - The lanes are visited one after another. Each finds the marker's
       rotation in three consecutive words, slips by it and confirms three
       unrotated markers. Once any lane has taken the marker, a lane has 64
       word clocks. ``trained`` rises with the first word after the marker.
     - 1024, then 1024 for the marker's end
     - Status bit 10, ``lane_timeout[n]`` for each lane not aligned.
       ``trained`` is still set.

A lane that times out is left at its code and the other lanes train and run
normally. The logic bench's ``dead_lane`` cases show this for a lane stuck
low, stuck high and random. On the model with the committed tables of each
corner, the sequence from reset to ``trained`` takes 3,087, 3,097 and 3,187
word clocks (25 us) at typical, slow and fast (``build/run/model-lean2-CORNER``).
A lane that reaches its vote limit on both edges adds up to about 800 word
clocks.

Performance
-----------

The table holds the specification's rows from ``signoff/saulane.limits.toml``
and the project's own rows from ``signoff/saulane.toml``. "CI" is a run of
``.ci/run`` (``signoff run`` on the configuration) on a clean clone with an
empty HOME. The table is generated from the values of one such run,
|results run|, which are kept in ``doc/results_values.csv``, and its status
column says which rows that run met. A figure in this guide's prose that the
table also holds is quoted from the same run by the generator, so the two
cannot disagree. Every bench of that run simulates the extracted sampler, SR
latch and delay inverter. The rows that are not met are listed with their
reasons under Open items.

.. results table: begin (written by tools/results_tables.py from one signoff run and doc/results_extra.toml)

Generated by ``tools/results_tables.py`` (``make tables``) from ``doc/results_values.csv``, the values of CI of 078ac86, and ``doc/results_extra.toml``.
Every figure is of CI of 078ac86 unless its run column names another run.

.. list-table::
   :header-rows: 1
   :widths: 14 13 11 11 11 10 20 10

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
     - Run
     - Status
   * - ``route_violations``
     - 0 violations at typical
     - 0 violations
     - not in the row
     - not in the row
     - flow
     - CI of 078ac86
     - met
   * - ``setup_slack_slow``
     - at least 0 ns at typical
     - 0.192 ns
     - not in the row
     - not in the row
     - flow
     - CI of 078ac86
     - met
   * - ``hold_slack_slow``
     - at least 0 ns at typical
     - 0.102 ns
     - not in the row
     - not in the row
     - flow
     - CI of 078ac86
     - met
   * - ``setup_slack_fast``
     - at least 0 ns at typical
     - 1.182 ns
     - not in the row
     - not in the row
     - flow
     - CI of 078ac86
     - met
   * - ``hold_slack_fast``
     - at least 0 ns at typical
     - 0.064 ns
     - not in the row
     - not in the row
     - flow
     - CI of 078ac86
     - met
   * - ``flow_derate``
     - at least 5% at typical
     - 5.0%
     - not in the row
     - not in the row
     - flow
     - CI of 078ac86
     - met
   * - ``prbs_typical``
     - 0 errors at typical
     - 0 errors
     - not in the row
     - not in the row
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``prbs``
     - 0 errors
     - 0 errors
     - 0 errors
     - 0 errors
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``prbs_bits``
     - at least 127 bits
     - 128 bits
     - 128 bits
     - 128 bits
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``eye_height``
     - at least 250 mV at slow
     - 378.2 mV
     - 471.4 mV
     - 294.1 mV
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``eye_width``
     - at least 0.7 UI at slow
     - 0.891 UI
     - 0.848 UI
     - 0.904 UI
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``model_height_agreement``
     - at most 20%
     - 7.4%
     - 6.2%
     - 8.1%
     - model and schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``model_width_agreement``
     - at most 20%
     - 3.7%
     - 7.3%
     - 3.6%
     - model and schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``energy``
     - at most 20 pJ/bit at typical
     - 8.44 pJ/bit
     - 6.25 pJ/bit (before the full-size replica)
     - not in the row
     - typical: schematic and extracted layout; slow: schematic
     - typical: CI of 078ac86; slow: ``make power`` on an earlier release (``build/run/txbench-power-slow``)
     - met
   * - ``idle_power``
     - at most 20% at typical
     - 6.0%
     - 6.3% (before the full-size replica)
     - not in the row
     - typical: schematic and extracted layout; slow: schematic
     - typical: CI of 078ac86; slow: ``make power`` on an earlier release (``build/run/txbench-power-slow``)
     - met
   * - ``drift``, deskew code 16, a repeating 11001100 word, both neighbours quiet; the span under PRBS traffic with both neighbours switching has not been run
     - at most 50 ps
     - 8.2 ps
     - 5.9 ps
     - 12.0 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``drift_stretch``, deskew code 16, a repeating 11001100 word, both neighbours quiet; not run under PRBS traffic with both neighbours switching
     - at most 25 ps (stretch)
     - 8.2 ps
     - 5.9 ps
     - 12.0 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met (stretch)
   * - ``margin_early``
     - at least 0.15 UI
     - 0.390 UI
     - 0.393 UI
     - 0.423 UI
     - model
     - CI of 078ac86
     - met
   * - ``margin_late``
     - at least 0.15 UI
     - 0.464 UI
     - 0.447 UI
     - 0.443 UI
     - model
     - CI of 078ac86
     - met
   * - ``wake``
     - at most 8 word clocks (stretch)
     - 11 word clocks
     - 11 word clocks
     - 11 word clocks
     - model
     - CI of 078ac86
     - missed (stretch)
   * - ``path_match``
     - at most 50 ps, 10 mismatch samples at typical
     - 5.9 to 29.9 ps over 10 mismatch samples
     - 17.6 ps without mismatch
     - 6.0 ps without mismatch
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``launch_offset``
     - at most 50 ps
     - 17.2 ps
     - 28.6 ps
     - 13.0 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``logic_failures``
     - 0 failures at typical
     - 0 failures
     - not in the row
     - not in the row
     - logic
     - CI of 078ac86
     - met
   * - ``logic_cases``
     - at least 7 cases at typical
     - 19 cases
     - not in the row
     - not in the row
     - logic
     - CI of 078ac86
     - met
   * - ``reset_unknown``
     - 0 bits at typical
     - 0 bits
     - not in the row
     - not in the row
     - logic
     - CI of 078ac86
     - met
   * - ``reset_checked``
     - at least 1 bit at typical
     - 766 bits
     - not in the row
     - not in the row
     - logic
     - CI of 078ac86
     - met
   * - ``pullup_impedance``
     - 27 to 33 ohm, 10 mismatch samples at typical
     - 29.2 to 31.0 ohm over 10 mismatch samples
     - 29.5 to 31.0 ohm over 10 mismatch samples
     - 29.5 to 31.3 ohm over 10 mismatch samples
     - schematic
     - typical: CI of 078ac86; slow: hand run of the zcal bench on an earlier release; fast: ``signoff sim`` of the zcal bench at fast with Gear steps, on a configuration that the release does not hold
     - met
   * - ``pulldown_impedance``
     - 27 to 33 ohm, 10 mismatch samples at typical
     - 29.0 to 30.9 ohm over 10 mismatch samples
     - 29.2 to 30.8 ohm over 10 mismatch samples
     - 29.3 to 31.5 ohm over 10 mismatch samples
     - schematic
     - typical: CI of 078ac86; slow: hand run of the zcal bench on an earlier release; fast: ``signoff sim`` of the zcal bench at fast with Gear steps, on a configuration that the release does not hold
     - met
   * - ``deskew_step``
     - at most 15 ps
     - 9.7 ps
     - 12.5 ps
     - 7.4 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``deskew_range``
     - at least 150 ps
     - 286.0 ps
     - 370.2 ps
     - 215.0 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``sampler_offset``
     - within 25 mV, mean and 3 sigma of 20 samples at typical
     - -10.9 and +18.0 mV, mean and 3 sigma of 20 samples
     - not in the row
     - not in the row
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``channel_loss``
     - 4.5 to 5.5 dB at typical
     - 4.98 dB
     - not in the row
     - not in the row
     - channel model
     - CI of 078ac86
     - met
   * - ``back_start_bits`` (own row)
     - 0 bits
     - 0 bits
     - 0 bits
     - 0 bits
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``rise_fall_split`` (own row)
     - at most 15 ps
     - 2.1 ps
     - 3.2 ps
     - 2.0 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``frontend_offset`` (own row)
     - within 30 mV, mean and 3 sigma of 10 samples at typical
     - -3.6 and +7.0 mV, mean and 3 sigma of 10 samples
     - not in the row
     - not in the row
     - schematic
     - CI of 078ac86
     - met
   * - ``frontend_delay`` (own row)
     - at most 125 ps
     - 97.1 ps
     - 119.8 ps
     - 79.3 ps
     - schematic
     - CI of 078ac86
     - met
   * - ``frontend_split`` (own row)
     - at most 7.5 ps
     - 2.4 ps
     - 0.5 ps
     - 4.0 ps
     - schematic
     - CI of 078ac86
     - met
   * - ``frontend_level`` (own row)
     - at most 0.15 ps/mV
     - 0.139 ps/mV
     - 0.128 ps/mV
     - 0.143 ps/mV
     - schematic
     - CI of 078ac86
     - met
   * - ``clock_wake_edges`` (own row)
     - at most 2 ps
     - 1.2 ps
     - 1.2 ps
     - 1.2 ps
     - schematic
     - CI of 078ac86
     - met
   * - ``clock_leaf_low`` (own row)
     - at most 10%
     - -2.1%
     - -2.3%
     - -2.0%
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``clock_leaf_high`` (own row)
     - at least 90%
     - 102.9%
     - 103.2%
     - 102.5%
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``clock_leg_skew`` (own row)
     - at most 12.5 ps
     - 0.0 ps
     - 0.0 ps
     - 0.0 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``clock_spread_move`` (own row)
     - at most 3 ps
     - 0.2 ps
     - 0.2 ps
     - 0.2 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``spine_rc`` (own row)
     - at most 2 ps
     - 0.6 ps
     - 0.5 ps
     - 0.6 ps
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``clock_load_charge`` (own row)
     - within 10%
     - -7.1%
     - -7.0%
     - -5.9%
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``deskew_step_cold`` (own row)
     - at most 15 ps at slow
     - not in the row
     - 13.9 ps
     - not in the row
     - schematic and extracted layout
     - CI of 078ac86
     - met
   * - ``ck_spacing`` (own row)
     - within 12.5 ps, mean and 3 sigma of 10 samples at typical
     - -41.4 and +9.3 ps, mean and 3 sigma of 10 samples
     - not in the row
     - not in the row
     - schematic and extracted layout
     - CI of 078ac86
     - missed, pending

.. |results run| replace:: CI of 078ac86
.. |path_match typical| replace:: 5.9 to 29.9 ps over 10 mismatch samples
.. |prbs_bits typical| replace:: 128 bits
.. |prbs_bits slow| replace:: 128 bits
.. |prbs_bits fast| replace:: 128 bits
.. |wake typical| replace:: 11 word clocks
.. |idle_errors typical| replace:: 0 errors
.. |idle_errors slow| replace:: 0 errors
.. |idle_errors fast| replace:: 0 errors
.. |idle_codes typical| replace:: 0 codes
.. |idle_codes slow| replace:: 0 codes
.. |idle_codes fast| replace:: 0 codes
.. |eye_width slow| replace:: 0.848 UI
.. |deskew_step slow| replace:: 12.5 ps
.. |deskew_step_cold slow| replace:: 13.9 ps
.. |leg_skew typical| replace:: 2.2 ps
.. |leg_skew slow| replace:: 4.3 ps
.. |leg_skew fast| replace:: 1.8 ps
.. |clock_spread_move typical| replace:: 0.2 ps
.. |clock_spread_move slow| replace:: 0.2 ps
.. |clock_spread_move fast| replace:: 0.2 ps
.. |launch_train typical| replace:: 2.9 ps
.. |launch_train slow| replace:: 6.5 ps
.. |launch_train fast| replace:: 3.1 ps
.. |launch_mission typical| replace:: -2.0 ps
.. |launch_mission slow| replace:: -4.1 ps
.. |launch_mission fast| replace:: -0.3 ps
.. |rise_fall_split typical| replace:: 2.1 ps
.. |rise_fall_split slow| replace:: 3.2 ps
.. |rise_fall_split fast| replace:: 2.0 ps
.. |margin_early slow| replace:: 0.393 UI
.. |margin_late slow| replace:: 0.447 UI
.. |frontend_sigma typical| replace:: 2.8 mV

.. results table: end

Three rows need a word beside their figures:

- ``path_match`` reads |path_match typical| at typical. In that run the
  front end's split followed the pad's level, which moves with the recent
  bits through the channel's DC loss, and under mismatch the split and the
  legs spread widely (``saulane:spec:path_match`` under Open items). This
  release's front end moves 0.139 ps a mV with the level at typical, and the
  match bench now times each pad from the undriven data pad's mid-rail
  (schematic, ``build/run/fe-timing2-typical``).
- ``prbs`` counts the errors of one lane run a corner, which compares
  |prbs_bits typical|, |prbs_bits slow| and |prbs_bits fast| at typical, slow
  and fast. So few bits prove no low error rate.
- ``wake`` is |wake typical| at typical, against the stretch goal of 8. A
  shorter preamble would leave the front ends no time to settle, and this
  release adds the clock word before the token, which makes the wake 11 word
  clocks on the model at every corner (``build/run/wake-model-tables``,
  ``wake_stretch`` under Open items).

The model bench holds the link idle for 20,000 word clocks while the
temperature moves by 50 C and the supply by 5%, and then counts the bit errors
after the wake. It counted |idle_errors typical|, |idle_errors slow| and
|idle_errors fast| at typical, slow and fast, and the deskew codes moved by
|idle_codes typical|, |idle_codes slow| and |idle_codes fast| across the idle.

Long runs on PRBS15
~~~~~~~~~~~~~~~~~~~

The rows use PRBS7, whose longest run is 7 bits. ``make lane-prbs15
CORNER=...`` runs the same transistor lane on PRBS15, seeded so that the run
of 15 ones and the run of 14 zeros fall inside the compared bits, with both
neighbours on PRBS15 at other seeds. Each run used the codes that the logic
found on the model at its corner. The margins at the sampler input are the
least time from a data crossing to a sampling clock edge before and after it,
over the compared bits, for the lane and for the model on the same bits. Runs
``build/run/lane-prbs15-CORNER`` on the clock distribution (schematic, hand
runs outside CI, machine under a load of 6 to 9 on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Errors in bits compared, longest run
     - 0 in 144, 15
     - 0 in 128, 15
     - 0 in 144, 15
   * - Deskew code from the model
     - 22
     - 21
     - 23
   * - RX-pad eye height and width
     - 354 mV, 0.905 UI
     - 456 mV, 0.861 UI
     - 276 mV, 0.916 UI
   * - Model against transistors, eye height and width
     - 12.2%, 1.65%
     - 8.85%, 5.1%
     - 13.9%, 1.77%
   * - Lane margins at the sampler input, early and late
     - 0.293, 0.541 UI
     - 0.270, 0.520 UI
     - 0.334, 0.521 UI
   * - Model margins at the sampler input, same bits
     - 0.311, 0.578 UI
     - 0.270, 0.614 UI
     - 0.350, 0.556 UI
   * - Lane deck CPU
     - 1,669 s
     - 1,575 s
     - 1,833 s

A run of 144 bits proves no low error rate. The model's late margin at the
sampler input is 17 to 47 ps (0.035 to 0.094 UI) above the lane's on the same bits
(``model_sampler_late`` in ``signoff/pending``).

Crossed corners
~~~~~~~~~~~~~~~

Each block's shortest bench was run once by hand (schematic) at ten crossed
corners: sf and fs at both ends of supply and temperature, ss at -40 C and ff
at 125 C at both ends of supply, and ss and ff with their passives at the
opposite ends. ss_cold_low and ff_hot_high are ss at 1.14 V and ff at 1.26 V.
Only the own row ``deskew_step_cold`` covers one of them, the deskew line at
ss_cold_low, and the whole lane was not run there. The runs at ss_cold_low
and ff_hot_high are of this release (``build/run/xc2-BENCH-CORNER``), and the
folders below hold the other eight.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Block and bench
     - Result at the ten crossed corners
   * - Deskew line, ``deskew_line.sp``
     - Largest step 7.2 ps (ff_hot_high) to 13.9 ps (ss_cold_low), range
       207 ps (ff_hot_high) to 411 ps (ss_cold_low), with this release's
       graded units (``build/run/g29-deskew-CORNER``)
   * - Data path split, ``rise_fall.sp``
     - Fall minus rise, worst of codes 0, 7, 16, 23 and 31, with this
       release's front end: 24.4 ps (sf_cold), 28.0 ps (sf_hot), 23.2 ps
       (fs_cold), 13.5 ps (fs_hot), 4.0 ps (ss_cold), 9.2 ps (ss_cold_low),
       15.4 ps (ff_hot), 19.3 ps (ff_hot_high), 3.4 ps (ss_bcs) and 1.6 ps
       (ff_wcs) (``build/run/xc-rise_fall-CORNER``, ``frontend_split_skew``)
   * - Front end, ``frontend_offset.sp``, ``frontend_timing.sp``
     - Trip point against mid-rail without mismatch from -20.4 mV (fs_cold)
       to +32.8 mV (sf_hot), and -3.2 mV (ss_cold_low) to +19.1 mV
       (ff_hot_high) at the ss and ff corners. The front end's own split from
       -21.7 ps (sf_hot) to +23.4 ps (fs_cold), and 12.1 ps at ff_hot_high.
       Delay up to 152.0 ps and level slope up to 0.294 ps/mV, both at
       ss_cold_low (``build/run/xc-frontend_offset-CORNER``,
       ``xc-frontend_timing-CORNER``)
   * - Clock receiver wake, ``clock_wake.sp``
     - Tap within 2 mV of its running level 8.3 to 9.6 ns after the restart,
       first word's edges moved by up to 376 ps (ff_hot, ff_hot_high and
       ss_bcs), every edge from one word after the restart within 1.73 ps of
       steady state (ss_cold_low) (``build/run/xc-clock_wake-CORNER``)
   * - Calibration, ``run_zcal``
     - Pull-up 29.8 to 31.1 ohm, pull-down 29.8 to 31.5 ohm without
       mismatch, with this release's cells (``build/run/zcal-CORNER``)
   * - Clock distribution, ``clock.sp``, ``clock_pins.sp``,
       ``rx_back_start.sp``
     - At eight corners, on the release before the clock gate and this
       front end: highest leaf low -2.1% and lowest leaf high 103.0% of the
       supply, leg skew at most 0.03 ps, spread move at most 0.26 ps, spine
       wire delay at most 0.60 ps, load cell charge -1.3 to +3.7%, 0 word
       bits apart (``make clock-crossed``, ``build/run/BENCH-CORNER``). At
       ss_cold_low and ff_hot_high on this release: leaf low -2.3%, leaf
       high 103.2%, leg skew at most 0.005 ps, spread move at most 0.25 ps,
       spine wire delay at most 0.57 ps, charge -7.3 and -6.5%, and 0 word
       bits apart at ff_hot_high. At ss_cold_low, where the bench's fixed
       opening before the clock gate synchroniser fell outside the CKP leg's
       low half, back_start reads 0 bits apart with the synchroniser, which
       opens the gate 120 ps after the CKP fall there (hand run, schematic,
       ``build/run/gate-bs-ss_cold_low``)
   * - Sampler and back end, ``sampler_offset.sp``, ``rx_back.sp``
     - Offset without mismatch 1.25 to 8.8 mV (ff_wcs setting it). 0 errors,
       least setup 321 ps and least hold 114 ps at the eight corners
       (``build/run/int5-crossed``). At ss_cold_low the back end's clock
       phase sweep errs at +200 ps (24 errors, an error-free window of 300 ps
       against 400 ps at ff_hot_high) and the least setup is 198.7 ps
   * - Driver, ``tx_driver_z.sp``
     - 30 ohm at codes 11 to 21 (pull-up 21 at ss_cold_low), at least 5
       codes spare at each end
   * - TX blocks, ``tx_slice.sp``, ``tx_divider.sp``, ``tx_clock_select.sp``,
       ``pad_cap.sp``
     - 0 errors in 40 bits, launch 225 to 260 ps, select skew within 2.8 ps,
       pad 122 to 128 fF, with this release's driver
       (``build/run/int5-BLOCK-CORNER``)
   * - Forwarded clock at the TX pads, ``tx_clock_spacing.sp``
     - CKP rise to the next CKN rise 472.5 ps at sf_hot to 495.7 ps at
       fs_cold (``saulane:spec:ck_spacing``), launch error of a single data
       edge at most 29.3 ps, with this release's cells
       (``build/run/tx_clock_spacing-CORNER``)

The sf and fs shifts of the front end's trip point are the skew between its
NMOS and PMOS, which the earlier front end's threshold replica loop took out.
They set the data path's split at those corners, which goes past the 15 ps of
the ``rise_fall_split`` row at sf_cold, sf_hot, fs_cold, ff_hot and
ff_hot_high. At ss_cold_low the front end is at its slowest, past its own
rows' 125 ps of delay and 0.15 ps/mV of level slope. A per-lane trim or a
light loop on the new stage would take out the shifts, and neither is built
(``frontend_split_skew``).

Timing budget at the sampler
----------------------------

The budget is kept on the worse side of the sampling point for a UI of
500 ps. Training removes each lane's static skew, so the terms below are the
deterministic ones that remain. A term that shifts the centre takes its whole
size from that side. The budget column is the design's allowance, and the
measured column gives what the runs show. A measured figure that the results
table holds is quoted from its run, |results run| unless the figure names
another.

.. list-table::
   :header-rows: 1
   :widths: 36 12 26 26

   * - Term
     - Budget
     - Measured
     - Source and run
   * - Half the RX-pad eye width at slow, neighbours switching
     - 175 ps
     - half of |eye_width slow|
     - results table, ``eye_width``
   * - Front-end trip-point offset on the slowest PRBS7 crossing
       (1.95 mV/ps)
     - 5 ps (10 mV), 15 ps at the row's 30 mV
     - Without a trim, mean and 3 sigma of 10 samples, -3.6 to +7.0, -2.3 to
       +7.9 and -6.0 to +5.6 mV at typical, slow and fast. At the crossed
       corners the trip point moves up to +32.8 mV (sf_hot) and -20.4 mV
       (fs_cold) without mismatch.
     - schematic, ``signoff sim`` of the frontend bench at each corner
       (fast in ``build/signoff/saulane.sim.frontend``), crossed corners by
       hand (``build/run/xc-frontend_offset-CORNER``)
   * - Sampler aperture and clock-path jitter
     - 20 ps
     - half the aperture is 12.4, 22.3 and 7.3 ps at typical, slow and fast
       (``aperture_s``), and no run measures the clock-path jitter
     - schematic, the committed model tables
       (``tests/cases/model/CORNER/sampler.txt``)
   * - Deskew quantisation, half the largest step
     - 7.5 ps
     - half of |deskew_step slow| at slow, and half of
       |deskew_step_cold slow| at slow, 1.14 V and -40 C
     - results table, ``deskew_step`` and ``deskew_step_cold``
   * - Track dither
     - 15 ps
     - not run as a term of its own
     -
   * - CKP rise to the next CKN rise against 500 ps at the samplers, TX
       spacing and CKP against CKN leg mismatch together
     - 12.5 ps
     - |leg_skew typical|, |leg_skew slow| and |leg_skew fast| of leg skew
       through the channel without mismatch at typical, slow and fast. CKP
       rise to the next CKN rise at the samplers was 480 ps at slow and
       493 ps at typical and fast in CI of 982c692 (``saulane:spec:ck_spacing``).
       Under mismatch
       the CKN leg of sample 9 came 32 ps after its CKP leg, and the legs
       spread by 14.2 ps rms over the ten samples at typical. The new
       ``ck_spacing`` row reads -9.5 ps at typical and -22.2 ps at slow
       without mismatch, on the cells before this release's front end and
       clock gate.
     - results table (match bench), the match bench's samples in CI of
       f998479 (schematic, design notes, Path match, third attempt), and
       ``build/run/matchref-new27-CORNER`` for ``ck_spacing``
   * - Track step against a lane's own code over the ramp and supply step
     - 2 ps
     - not run as a term of its own
     -
   * - Drift of a lane's clock leaf against the Track lane's leaf along the
       spine
     - 3 ps
     - |clock_spread_move typical|, |clock_spread_move slow| and
       |clock_spread_move fast| of move in the near-to-far spread over the
       corner and 1.14, 1.2 and 1.26 V at -40 and 125 C
     - results table, ``clock_spread_move``
   * - Training against mission launch, the training launch error less the
       mission one
     - 8 ps
     - training |launch_train typical|, |launch_train slow| and
       |launch_train fast|, less mission |launch_mission typical|,
       |launch_mission slow| and |launch_mission fast|, at typical, slow and
       fast
     - results table (match bench)
   * - Rise and fall split at the sampler input, worst of codes 0, 7, 16, 23
       and 31
     - 7.5 ps
     - |rise_fall_split typical|, |rise_fall_split slow| and
       |rise_fall_split fast| at typical, slow and fast on a 1010 from an
       ideal 30 ohm source. With this release's front end the split reaches
       28.0 ps at the crossed corners (sf_hot), and the front end alone
       splits by +2.4, +0.5 and +4.0 ps over one PRBS7 period through the
       channel at typical, slow and fast.
     - results table, ``rise_fall_split``. Crossed corners by hand
       (schematic, ``build/run/xc-rise_fall-CORNER``). The front end's
       split from ``frontend_timing`` (schematic,
       ``build/run/fe-timing2-CORNER``)
   * - Sampler decision point, rising against falling data
     - not in the plan
     - 12.1, 18.7 and 8.0 ps at typical, slow and fast (rising data is
       taken 45.9, 67.2 and 33.8 ps after the clock crossing)
     - schematic, ``tests/cases/model/CORNER/sampler.txt``
   * - Data path's run-length term, a rise after 1010 against one after a
       settled run
     - not in the plan
     - 26.6, 27.6 and 24.1 ps for rising and 3.8, 7.7 and 2.7 ps for
       falling data at typical, slow and fast
     - schematic, ``tests/cases/model/CORNER/rx_history.txt``
   * - Even against odd bit width at the TX pads, half of it on the worse
       side
     - 5 ps
     - not run as a term of its own
     -
   * - Supply-induced jitter of the clock path against the data path
     - 5 ps
     - not run, because no bench runs supply noise
     -
   * - Left over on the budget, against 0.15 UI (75 ps)
     - 84.5 ps (0.17 UI) with the front end's offset inside 10 mV, 74.5 ps
       with it at 30 mV
     -
     -

The launch line holds while the difference of the two launch rows stays under
8 ps at every corner. The split line of 7.5 ps held on a 1010 at typical and slow but not at fast
in |results run|, with the earlier front end. This release's front end splits
by at most 4.0 ps on its own at the three corners and by up to 23.4 ps at the
crossed corners sf and fs. The leg mismatch line
holds without mismatch but not across the match bench's samples, and the
CKP to CKN spacing at slow alone takes more than the line (``ck_spacing``).
The front end's offset without a trim is inside its 10 mV line at the three
corners and outside it at sf and fs.
Half the sampler's aperture at slow is larger than the 20 ps allowed for it with the
clock jitter. Neither the decision-point term nor the run-length term is in the
plan's lines. The budget's first line is conservative, because the first lane
measured about 200 ps a side at the sampler inputs at slow, so the model's
margin rows decide. They carry the measured tables and the random terms
below, and give |margin_early slow| before and |margin_late slow| after the
sampling point at slow (``margin_early`` and ``margin_late`` in the results
table for the other corners).

The random terms are assumptions of the model, because ngspice's devices are
silent in transient and no transistor run measures jitter or noise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Random term in the model
     - Value
     - Drawn
   * - Jitter of each data edge against the clock
     - 2 ps rms
     - Gaussian, each edge
   * - Noise at the front end's threshold
     - 2 mV rms
     - Gaussian, each crossing
   * - Combined, at the pad's slower mid-rail slope
     - about 2.1 ps rms
     -
   * - Front-end offset
     - sigma of the model bench's own 16-instance mismatch run
       (|frontend_sigma typical| at typical), 0 in the committed tables
     - Gaussian, each lane
   * - Package skew
     - within 20 ps either way
     - uniform, each lane
   * - Clock-path jitter
     - not run
     -

The model's error rate is the Gaussian tail of its least margins with the
combined sigma above. It is an estimate, and no measurement.

Energy and power
----------------

Energy per bit at typical and slow by part, from the power bench
(``benches/power/``). The typical column is from CI of 9a3853f (schematic and
extracted layout), and the slow column from ``make power`` on an earlier
release, before the full-size replica and the clock distribution
(``build/run/txbench-power-slow``, schematic). It counts one data lane with its
termination, and the forwarded clock, Valid and Track paths shared over the 16
data lanes. The termination's current is drawn partly through the TX supply
(the driver into the low leg) and partly through the RX supply (the high leg),
so it is in both lane rows. The logic and the PLL are not included. The bench's
RX clock distribution drives the clock leaves of all 18 lanes, three of them
with their lanes' samplers and back ends and the other 15 with load cells.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Part
     - Typical (pJ/bit)
     - Slow (pJ/bit)
   * - Data lane TX (clock buffers, serialiser, predriver, driver)
     - 2.98
     - 2.59
   * - Data lane RX (termination, front end, deskew, samplers, deserialiser)
     - 4.17
     - 2.47
   * - Forwarded clock TX with the divider, over 16 lanes
     - 0.47
     - 0.45
   * - Forwarded clock RX and clock distribution, over 16 lanes
     - 0.33
     - 0.08
   * - Valid lane, over 16 lanes
     - 0.39
     - 0.25
   * - Track lane, over 16 lanes
     - 0.54
     - 0.42
   * - Total, against 20 pJ/bit
     - 8.88
     - 6.25

The whole slice draws 284.0 mW active and 18.8 mW in idle at typical (6.6%),
in the same run. In idle the Valid lane draws 11.3 mW of the 18.8 mW. The
earlier release drew 200.0 mW and 12.5 mW at slow (6.3%). The fast corner was
not run.

The deck takes its clock park, RX lane enables, quiet data words, Valid word
and launch select from the slice logic, which a short Icarus run brings from
reset through training into idle before the decks (``benches/power/power_enables``).
With those enables a hand run at typical gave 8.884 pJ/bit and an idle power of
6.601% of active (``build/run/power-logic``, schematic), the same as CI of
d368f0b. One gap remains in the idle figure. The Track TX keeps sending 1010 in
idle, while the power deck holds its words low, so the figure leaves out the
Track lane's switching in idle, which has not been measured
(``track_idle_power``).

Plots
-----

``make plots`` draws every plot below again. The eye, margin, channel and
training plots are drawn from the run folders that |results run| left in
``build/signoff/saulane/spec``, on the netlists that run simulated (the
extracted sampler, SR latch and delay inverter), and each title names that
run. The target fails when the folders are missing or hold the values of
another run than ``doc/results_values.csv``. Their figures are those of the
results table, such as the least margins ``margin_early`` and
``margin_late``.

.. list-table::
   :header-rows: 1
   :widths: 26 32 42

   * - Plot
     - Script
     - Run
   * - ``doc/channel_loss.png``
     - ``tools/plot_channel.py``
     - Channel model, the channel bench of the run
       (``spec/channel/typical``), with the 4.5 to 5.5 dB limit at 1 GHz
   * - ``doc/lane_eye.png``
     - ``tools/plot_eye.py``
     - RX-pad eye at slow, the lane bench of the run (``spec/lane/slow``),
       with the 250 mV by 0.7 UI limit
   * - ``doc/lane_eye_typical.png``, ``doc/lane_eye_fast.png``
     - ``tools/plot_eye.py``
     - RX-pad eyes at typical and fast, the lane bench of the run
       (``spec/lane/typical`` and ``spec/lane/fast``), without limits,
       which hold at slow
   * - ``doc/model_margins.png``
     - ``tools/plot_margins.py``
     - Each data lane's least margins before and after the sampling point at
       the three corners, the model bench of the run
       (``spec/model/CORNER``), with the 0.15 UI limit
   * - ``doc/training_trace.png``
     - ``tools/plot_training.py``
     - Every lane's deskew code from reset through training and 512 word
       clocks of mission on the model at typical, with the sequencer's
       phases, the mid code 16 and the code range 0 to 31, from
       ``saulane_model run --seed 1 --trace`` on the tables of the run's
       model bench at typical (``spec/model/typical/tables``)
   * - ``doc/layout_sampler.png``
     - ``tools/plot_layout.py``
     - The sampler's core (input pair, dummies and latch) with the kit's layer
       colours and a scale bar, ``make plot-layout`` from
       ``build/gds/sampler.gds`` (``layout/sampler.py``)

To draw the eye and margin plots from your own runs instead, ``make
plots-hand`` runs the lane bench at slow and the model bench at each corner
with ``EXTRACTED=build/extracted``, so that they simulate the same netlists as
CI, and draws from ``build/run/lane-slow`` and ``build/run/model-CORNER``. The
lane run takes about 40 CPU minutes and each model run about 15.

Open items
----------

Every row not yet met and every part not yet built stands in
``signoff/pending`` with its reason, and CI prints that file. The list below
is written from that file with the results table, by ``make tables``.

.. open items: begin (written by tools/results_tables.py from signoff/pending)

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State
   * - ``saulane:spec:ck_spacing``
     - CKP rise to the next CKN rise at the samplers against 500 ps reads -41.4 and +9.3 ps at typical, mean and 3 sigma of 10 mismatch samples (CI of 078ac86; the clock gate synchroniser's devices draw their own mismatch, so the samples are a new draw against -38.3 and +10.3 ps in CI of 2aeecbf), -14.4, -25.3 and -13.8 ps at typical, slow and fast without mismatch (ck_spacing_error_ps, same run), against 12.5 ps. The TX's kit buf_4 before each leg's select delays a clk90 rise 4 to 15 ps more than a fall, so CKN leaves early at slow (472.5 to 495.7 ps at the TX pads over eleven corners, make tx-spacing, build/run/tx_clock_spacing-CORNER); a balanced buffer on the select clocks lost a training edge at the TX pads in 3 of 10 match mismatch samples and was taken out (first attempt). Second attempt (doc/design_notes.rst, Clock spacing at the samplers): one buffer cell with both stages at 2.2 to 1 on the divider and select clocks put the TX pads at 501.6, 499.1 and 498.7 ps at typical, slow and fast and the samplers at -1.5 ps at typical, but over nine samples the sigma stayed 8.0 ps (-25.4 and +22.6 ps, build/signoff/dcd-ms), because the random part lies in the TX select, latch, mux and driver legs (sigma 4.6 ps) and the RX legs (4.7 ps), and one sample launched a start-up runt (tx_training_race); it was not kept. A leg trim set from both-direction edge codes sees the RX part only, and is not built
   * - ``wire_doubling``
     - run by hand on the benches of cd81e22, before the bench cost cuts of CI of 9a3853f, with every remaining estimated wire load doubled and the drawn cells extracted (make wire-doubling, build/run/wire2-BENCH-CORNER; the match bench's ten mismatch samples with signoff sim on a copy of the release with wire_scale = 2, build/signoff/wire2-match-samples): path_match misses, 23.7 to 70.5 ps over the ten samples at typical with 3 of 10 above 50 ps (52.2, 62.7 and 70.5 ps at samples 2, 7 and 9), and 38.8, 44.7 and 44.5 ps without mismatch at typical, slow and fast; every other row with a figure stays met, the lane counts 0 errors in 144, 128 and 144 bits, and drift reaches 23.6 ps at slow (figures in the README). The miss follows path_match's own, whose cause is the front end's level-dependent split (saulane:spec:path_match)
   * - ``valid_track_lanes``
     - the Valid lane is not in the transistor lane deck; the Track lane runs on transistors outside CI (make lane-track) but not in the lane deck or a row
   * - ``wake_settle``
     - the termination and front end settle after enable with the first pad edge's delay already within 2 ps at typical, slow, fast and the eight crossed corners, and the trip point within 1 mV in 0.14 to 1.19 ns (make frontend-wake and hand runs of frontend_wake.sp, schematic, build/run/fe7-wake-CORNER). The window that applies runs from rx_lanes_on to the first user word at the RX pad, three word clocks in the logic bench's timing and set on the chip by the TX and RX latencies. One whole data lane woken under the token, the preamble and PRBS7 (make lane-wake): 0 errors in the 144 data bits after the preamble at typical on the release before this front end (build/run/lanevar-wake-typical), and at slow and fast on this release (schematic, build/run/lanevar-wake-slow and lanevar-wake-fast); the Valid lane and the neighbours' idle are not modelled, and neither deck is in the configuration
   * - ``clock_restart_model``
     - the model does not model the first forwarded-clock edges after a park; the logic sends one quiet word of running clock before the token, and the clock receiver's edges are within 1.2 ps of steady state from one word after a restart at typical, slow and fast (clock_wake_edges), but no run wakes the clock receiver with the Valid lane on transistors
   * - ``track_idle_power``
     - the logic keeps the Track lane sending 1010 in idle, and the power deck holds its words low, so the Track lane's switching in idle is left out of the idle figure and has not been measured
   * - ``tx_fall_edge``
     - the RX data path's fall is 9.9, 10.6 and 8.3 ps slower than its rise over the match bench's 27-bit window at typical, slow and fast without mismatch (data_rise_ps and data_fall_ps, CI of 078ac86), against 21.1, 26.1 and 23.2 ps on the release before with the sixth-round front end, while the 1010 pattern of rise_fall.sp reads 1.7 to 2.3 ps; the rest follows the pad's level through the channel's DC loss and the TX pad's falls, which leave 20.0 ps before its rises at typical (tx_edge, build/run/pm-tx_edge-typical). The pull-down's NOR predriver stack at 1.5 um instead of 3 um makes it 2.6 ps (pm-txe-pc1.5) but is not in the cells
   * - ``wake_stretch``
     - wake_word_clocks is 11 in the model at typical, slow and fast on the committed tables (build/run/wake-model-tables) against the stretch goal of 8: the preamble and the word of running clock before the token, which lets the clock termination's tap recover after a park, hold it there
   * - ``deskew_step_under_data``
     - run by hand outside CI (make lane-step, not in the configuration): code 15 to 16 to 15 at slow under PRBS7 on the release before the clock distribution, 0 errors in 224 bits (build/run/lanevar-step-slow on an earlier machine); on this release at typical (code 23 to 24 to 23) and fast (25 to 26 to 25), 0 errors in 224 bits each, 32 of them within 4 ns of a step (schematic, build/run/lanevar-step-typical and lanevar-step-fast); slow not run on this release
   * - ``track_lane_transistor``
     - with this release's cells and the model's 1010 term, make lane-track puts the Track lane's rising edges (the ones that meet CKP) 8.0, 19.1 and 10.6 ps ahead of the sampler's decision points at typical, slow and fast (Track codes 21, 20 and 21), against deskew steps of 10.0, 12.0 and 7.7 ps, so only typical is inside one step; the falling edges sit 9.8, 20.2 and 22.6 ps ahead, and every CKP vote is late at every corner (16, 24 and 16 votes; schematic, build/run/lanevar-track-CORNER, 1,305, 1,132 and 1,191 CPU s at load 2 to 5 on 8 cores). Cause not established: the data path under 1010 is 2.8, 5.2 and 1.0 ps faster on rising edges than the model's 1010 term (make lane-track-pattern, same folders), and the rest lies outside it, in the direction of model_sampler_late. An earlier typical run with code 22 gave 3.7 and 7.2 ps
   * - ``lane_cpu``
     - the lane deck cost 3.90, 3.78 and 4.19 CPU s a simulated bit at typical, slow and fast (687, 665 and 738 CPU s for 88 ns, CI of 078ac86, load not logged), so fast stays over the aim of 4; in CI of 2aeecbf, on a machine about 2.2 times slower, it cost 8.26, 7.75 and 8.94. Attempts at the CPU a bit (doc/design_notes.rst, Lane bench and TX): xtrtol and KLU (build/run/lane-new-typical); a 20 ps step, which moved edges by 4.7 ps and has no recorded run; and a set of step and tolerance trials, four of them with runs (lanecpu-base, lanecpu-full-typical, lanecpu-ref, lanecpu-step7), which kept the 7 ps step that holds the edges within 2 ps. Each Newton iteration costs about 21 ms for about 1,660 PSP transistors and a time point takes about 3.8 iterations, and something switches at nearly every instant, so 4 CPU s a bit needs about a 7.5 ps average step
   * - ``char_cpu``
     - the model bench's full characterisation took 235, 251 and 253 CPU s at typical, slow and fast in CI of 078ac86 (char_times.txt of each model run), against an aim of 240 s, so slow and fast stay over it; the lane's one-point characterisation took 142, 144 and 144 CPU s; second attempt recorded: Gray-order codes with 1 Gohm shunts in the zcal table and KLU in char_launch pay for most of the 30% that the data path's accuracy costs, and no step, tolerance or solver setting of the other decks gained iterations within the tables' resolution; device evaluation is about 78% of every deck
   * - ``fault_circuit_model``
     - fault aimed at a model row not built. Five tries are described in doc/design_notes.rst (Planted fault on a model row); the first four have no kept run and are not counted as recorded attempts. Three before the distribution: the model's margins hold 0.41 UI against 0.15 and the deskew reach takes in any common clock shift modulo one UI, and a CKN buffer fed from CKP or 30 fF on the CKN receiver made char_clock refuse the edges (a crash, which is no catch). Fourth, with the distribution: one leg's spine driver with its last stage a decade small (3.2 and 7 um) or its third stage at 1.25 and 2.75 um parts the legs by 173 and 159 ps at typical (clock bench by hand at typical, schematic), but on the model bench at slow the slipped leg gives edges 28.7 ps unsteady at 1.14 V and -40 C, or none, so char_clock refuses it again; at typical the margins would fall by about half the skew, to about 0.19 UI (estimate, not run). The decade slip is kept as the fault clock_leg_slip, which the clock bench's clock_leg_skew row catches (173 ps against 12.5). Fifth, on the data path: the data_taper's last stage a decade small moved the margins at typical to 0.349 and 0.470 UI, and the model's wake case then failed, so the bench gave no figures (build/signoff/fm-taper)
   * - ``deskew_centre``
     - the model samples at the sampler's decision flip, 49.3 ps (rising data) and 33.2 ps (falling data) after the clock crossing at typical (sampler table of the model bench, CI of 078ac86), so the trained codes are 24, 22 and 25 at typical, slow and fast (lane bench, CI of 078ac86) against the mid code 16. At fast the line reaches 49.3 ps above code 24 and 166.5 ps below it (deskew bench at fast by hand, build/run/var/grade-fast), against the budget's 90 ps on each side, so the line is short above the trained code; extending it (more units, a sixth code bit) or moving the sampler's decision point is not built. training_skews stays a listed miss
   * - ``char_rx_accuracy``
     - rx_delay.txt is within -0.43 to +0.79 ps (typical) and -0.33 to +0.53 ps (slow) of Gear at reltol=1e-4 with 5 ps steps (build/run/char-s5-final-\*); the fast corner is not compared yet
   * - ``char_clock_accuracy``
     - clock_delay.txt lies 1.2 to 2.7 ps above Gear at reltol=1e-4 at typical, 25 C (char_clock_t25), while the data path's table is within 0.8 ps; the trapezoidal setting of char_rx would cost about 60% more iterations on the clock decks
   * - ``model_sampler_late``
     - the model's late margin at the sampler input lies 14.0, 40.4 and 12.9 ps above the transistor lane's at typical, slow and fast on the lane bench's PRBS7 bits (model_less_lane_late_ps, CI of 078ac86; 56.2 ps at slow in CI of 9a3853f), and 17.5, 47 and 17.5 ps above it at typical, slow and fast on PRBS15 on the release before (build/run/lane-prbs15-CORNER); the early margins agree within 1.1 to 8.0 ps; the even bits' short width at the TX pads carries part of it (design review, finding 33), the rest is not established
   * - ``frontend_split_skew``
     - the front end's trip point follows the NMOS against PMOS skew, which the replica loop of the release before took out: without mismatch it sits +24.7 and +32.8 mV (sf_cold, sf_hot) and -20.4 and -17.9 mV (fs_cold, fs_hot) from the termination's mid-rail, over the 30 mV frontend_offset row at sf_hot, and rise_fall.sp's split reaches 24.4, 28.0, 23.2, 13.5 and 15.4 ps at sf_cold, sf_hot, fs_cold, fs_hot and ff_hot, over the 15 ps row at four crossed corners (hand runs, schematic, build/run/xc-frontend_offset-CORNER and xc-rise_fall-CORNER); at ff_hot_high (ff, 1.26 V, 125 C) the split is 19.3 ps and the front end's own split 12.1 ps, and at ss_cold_low (ss, 1.14 V, -40 C) the front end takes 152.0 ps with a level slope of 0.294 ps/mV, past its own rows' 125 ps and 0.15 ps/mV (build/run/xc2-BENCH-CORNER); the locked corners read 1.7 to 2.4 ps; a per-lane offset trim found in training (with a TX off state or a termination replica for the mid-rail) or a light replica loop on the new stage is the route, and neither is built
   * - ``datasheet_eye_plots``
     - the datasheet plots the RX-pad eyes at slow, typical and fast (doc/lane_eye.png, lane_eye_typical.png and lane_eye_fast.png, CI of 078ac86); the sampler-input eyes are not plotted, because the lane run keeps no folded trace of the sampler input
   * - ``sampler_aperture_budget``
     - half the sampler's aperture at slow is 24.8 ps (aperture_s 49.5 ps in the characterisation's sampler table of the model bench, extracted sampler, CI of 078ac86; 17.1 and 7.4 ps at typical and fast), against the timing budget's 20 ps line for the sampler aperture and the clock-path jitter together, before any clock-path jitter is counted; the model's margin rows carry the measured aperture, so the budget's left-over falls by at least 4.8 ps at slow
   * - ``budget_terms_unmeasured``
     - five lines of the timing budget have no run of their own. Track dither (15 ps): the model's margin rows run with Track dithering but do not separate its share, and no transistor run holds Track locked over the votes that it needs. Track step against a lane's own code over the ramp and supply step (2 ps): the drift bench runs at fixed codes and make lane-track at fixed supply and temperature. Clock-path jitter (inside the 20 ps aperture line) and supply-induced jitter of the clock path against the data path (5 ps): ngspice's devices are silent in transient and no bench runs supply noise, so the model carries 2 ps rms of data-edge jitter as an assumption and no clock-path term. Even against odd bit width at the TX pads (5 ps): no bench of the configuration prints it (tx_fall_edge and the findings on the select clock's buffer give about 25 ps at slow)
   * - ``ci_time``
     - CI of 078ac86 (.ci/run on a clean clone, empty HOME) took 2,030 s (34 minutes) on 8 cores with no other simulation running, within the 60 minutes that the release holds it to and over the specification's aim of 30 minutes. The machines differ in speed: CI of 2aeecbf took 4,516 s on a machine on which the unchanged zcal bench cost 1,441 CPU s against 496 here, and the previous landing's own CI took 3,858 s. No bench was cut to reach 30 minutes
   * - ``drift_traffic``
     - the drift rows hold deskew code 16 on a repeating 11001100 word with both neighbours quiet; the span under PRBS traffic with both neighbours switching, and at the trained codes, has not been run
   * - ``match_whole_period``
     - the match bench times its data and clock paths over a balanced 27-bit window of PRBS7 (4 edges in each of the four rise, fall, CKP and CKN classes), not a whole period: at typical the whole period (MATCH_WINDOW_BITS=127) read path_match 15.5 against 17.3 ps on the release before this front end and cost 1,155 against 508 CPU s a run at a load of 7 to 10 (build/run/matchref-new127-typical, matchref-new27-typical), about 8,700 CPU s for the bench's 13 runs against its 4,000 budget
   * - ``sampler_kickback``
     - about 4 mV of the sampler's 4.25 mV systematic offset at typical (extracted, build/run/backcells-so-after-nominal) is its input pair's kickback on the data input through the offset bench's 50 ohm source (0.75 mV from 0 ohm, 18 mV from 200 ohm); it is not mended, and the bench keeps its 50 ohm source
   * - ``tx_training_race``
     - in training the lane's odd latch closes on the training select's fall as the 500 MHz odd bit changes, so the first odd bit after the idle level leaves whole or as a runt depending on mismatch: with the balanced select-clock buffer of the second ck_spacing attempt, typical sample 8 launched a 310 ps runt at 5.05 ns and the match bench stopped (build/run/dcd-s8), while the run without mismatch caught the bit one select period later; with the kit buf_4 none of the ten samples left a runt (build/signoff/ms-base). Only the start of training from the idle level and the switch to mission see a changing odd bit, and neither has a run that measures the margin

.. open items: end
