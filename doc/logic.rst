Control logic
=============

``dll_logic`` (``rtl/dll_logic.sv``) runs the DLL's start-up, band search, lock and
recovery on ``clk_div``, the reference divided by 8. It has one clock and an
asynchronous active-low reset, and every output except ``miss_clr`` is a
flip-flop. Each analog flag (``early``, ``lock_miss``, ``missing``,
``duty_flag``, ``phase_flag``) passes a two-flop synchronizer, so the logic acts
on a flag two edges after it was sampled. All counts below are in ``clk_div``
cycles unless they say otherwise.

Operation
---------

While ``rst_n`` is low, ``preset`` is high and every other output is low.
``preset`` rises as soon as ``rst_n`` falls, without a clock edge, because
``clk_div`` only runs once the reference arrives. Until then the core is held
cleared: ``start_ctl``, ``htd`` and ``pfd`` are reset and the output gate is
shut, so the strobe path never sees what the supply ramp left in them. The
first edge after reset starts the flush, which keeps ``preset`` high for 2 more
cycles with ``cp_en`` low so the line empties, and ``preset`` falls for the
first time at the release of the first trial. The band search then tries each bit from the MSB. A trial sets the bit,
holds ``preset`` for one cycle with ``cp_en`` low (``vctrl`` clamped to
``vsearch``), releases ``preset`` with ``cp_en`` still low and keeps the bit if
``early`` is high on the third edge after the release. We can't decide on the
second edge, because the synchronizer there still returns ``early`` as it was
under ``preset``, and every trial would fail. A trial takes 4 cycles. The
search picks the slowest band whose loop delay at ``vsearch`` is shorter than
the reference period, or longer by less than the window in which a late
feedback edge still sets ``early`` (see Ports). When the result is band 0, one
more trial runs on band 0 itself, and ``early`` low there means that even the
fastest band is too slow.

Acquisition holds ``preset`` with ``cp_en`` high for 2 cycles (``vctrl`` at
``vpreset``) and releases it. ``early`` is read again on the third edge after
this release. Lock is counted here, in clean ``clk_div`` cycles. The lock
detector only keeps a sticky flag, ``lock_miss``, which any detector comparison
outside the lock window (±T/8) sets and which is held set while ``preset`` is
high. We clear it with ``miss_clr`` just after every sample, so each
synchronized sample tells whether the whole cycle before it had a miss. Once 2
samples in a row show no miss, ``sel_corr`` rises and the detector's feedback
moves to the corrected clock. The output (``out_en`` and ``arm``) opens on the
third edge after that, provided the sample seen there is clean, and the duty
pump (``pwcl_en``) starts one edge later, once ``clk_out`` is running, so that
it never integrates the closed output. ``ready`` follows once ``duty_flag`` has been low on 8 samples in a row.
``ready`` then stays high until the output closes.

The synchronizer still carries samples from before a release or a hand-off for
a few edges, so the logic skips them. The table gives the edges from the
release (R) and from the edge where ``sel_corr`` rises (H).

.. list-table:: Samples after a release and a hand-off
   :header-rows: 1

   * - Edge
     - Sample seen
     - Use
   * - R+1, R+2
     - taken under ``preset``
     - not counted
   * - R+3
     - covers the release cycle, where ``preset`` falls as the flag is cleared
     - not counted (``early`` is decided on this edge)
   * - R+4 on
     - whole cycles after the release
     - lock count, so ``sel_corr`` rises at R+5 at the earliest
   * - H+1, H+2
     - taken before ``sel_corr`` rose
     - not counted
   * - H+3
     - the first cycle after ``sel_corr`` rose, with the multiplexer's switch
     - opens the output when clean, and a miss keeps it shut without counting
       toward loss of lock
   * - H+4 on
     - later cycles
     - the first clean one opens the output, and misses count toward loss of
       lock

For example, at 450 MHz with the typical corner's parameters the search keeps
band 4, ``sel_corr`` rises 176 reference cycles after reset, ``out_en`` at 200
and ``ready`` at 296. The model's ``sequence.StartUp`` follows the same rules,
and ``sequence.lock_cycles`` and ``sequence.ready_cycles`` give the cycles from
reset to the output's opening and to ``ready``.

``miss_clr`` is ``clk_div``'s high phase, from the second edge after reset on.
Its enable changes on the falling edge, so every pulse is whole. The lock
detector must clear its flag once on the rising edge of ``miss_clr`` and keep a
miss that comes while ``miss_clr`` is high, or part of every cycle would go
unseen.

Failed attempts and cal_fail
----------------------------

An attempt fails when band 0 fails its own trial, when ``early`` is low after
the acquisition release, or when ``sel_corr`` does not rise within 48 cycles of
that release. The first failure starts again from the flush with the whole
search. A second failure in a row sets ``cal_fail``, which holds ``preset``
high and ``cp_en`` low until reset, with ``sel_corr``, ``out_en``, ``ready`` and
the status lock bit low. Every lock clears the count, so each re-acquisition
gets its own repeat.

Loss of lock and a missing reference
------------------------------------

During the hand-off (from H+4) or in lock, 4 samples in a row with a miss
close the output. In lock, the sticky ``missing`` flag does the same. ``out_en``, ``pwcl_en``,
``arm`` and ``ready`` fall on one edge, and ``preset`` rises on the next, so the
output gate is always shut before the line is cleared. A reset in operation is
the exception, since ``rst_n`` raises ``preset`` and clears ``out_en`` at the
same moment and can cut the output pulse in flight. The logic then flushes
and runs the whole search again, because a reference that comes back may have
another frequency and the band that it held can be too fast or too slow.

While the reference is stopped the analog clock gate stops ``clk_div``, and the
logic simply sees no edges. When the reference returns, the logic sees the
sticky flag, closes the output and re-acquires. On the edge where ``sel_corr``
rises it pulses ``missing_clr`` for one cycle if the flag is still set. The
sample that opens the output is taken at the end of that cycle, so the
missing-edge detector must clear its flag within one cycle of the pulse. A flag
that is still set there keeps the output shut and starts the sequence again.

Manual band and self-test
-------------------------

With control bit 0 set before the flush ends, the search is skipped and the
band in control bits 3:1 goes straight to acquisition. A manual band that can't
lock fails its attempts like a searched one and ends in ``cal_fail``.

Writing 1 to control bit 4 starts the self-test, which runs beside the
sequencer and does not disturb it. It takes 24 cycles, 8 samples each of
``duty_flag``, ``phase_flag`` and ``missing`` in that order, and sets a result
bit when any sample of its flag is high. The self-test register shows ``busy``
while it runs and ``done`` afterwards. Note that the write which starts it also
writes the override and the manual band, so it should carry their present
values.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_div``
     - in
     - reference divided by 8, stopped while the reference is missing
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``early``
     - in
     - the first detector event after release came from the feedback, or a
       feedback edge followed the reference edge by less than the delay of
       ``start_ctl``'s reference flip-flop and its or gate, so a slightly late
       feedback reads as early
   * - ``lock_miss``
     - in
     - a detector comparison fell outside the lock window since the last
       ``miss_clr``, or ``preset`` is high
   * - ``missing``
     - in
     - the missing-edge detector's sticky flag
   * - ``duty_flag``, ``phase_flag``
     - in
     - duty outside the monitor's window, phase error outside the lock window
   * - ``addr[1:0]``, ``wdata[7:0]``, ``we``
     - in
     - register write, taken on the rising edge of ``clk_div``
   * - ``rdata[7:0]``
     - out
     - register read, combinational from ``addr``
   * - ``band[2:0]``
     - out
     - load band of the line and its replicas
   * - ``preset``
     - out
     - clamp ``vctrl``, gate the line and the detector, shut the output gate;
       high from reset
   * - ``cp_en``
     - out
     - main pump on; low clamps ``vctrl`` to ``vsearch``
   * - ``sel_corr``
     - out
     - detector feedback from the corrected clock
   * - ``out_en``, ``pwcl_en``, ``arm``
     - out
     - output gate open, duty pump on, missing-edge detector armed
   * - ``missing_clr``
     - out
     - one-cycle pulse that clears the sticky ``missing`` flag
   * - ``miss_clr``
     - out
     - ``clk_div``'s high phase, clears ``lock_miss`` after each sample
   * - ``ready``
     - out
     - locked, output enabled and duty inside the monitor's window

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - control
     - read/write
     - 0: manual band override, 3:1: manual band, 4: self-test start (write
       only, reads 0), 7:5: reserved (read 0)
   * - 1
     - status
     - read
     - 0: ready, 1: locked (hand-off or lock), 2: cal_fail, 3: missing
       (synchronized), 6:4: band, 7: the present attempt is a repeat
   * - 2
     - self-test
     - read
     - 0: duty_flag seen, 1: phase_flag seen, 2: missing seen, 5:3: zero,
       6: busy, 7: done
   * - 3
     - debug
     - read
     - 3:0: sequencer state, 4: early, 5: lock_miss, 6: duty_flag, 7:
       phase_flag (all synchronized)

Note that debug bit 5 is the synchronized ``lock_miss``, so it reads 0 in a
clean lock.

.. list-table:: Sequencer states in the debug register
   :header-rows: 1

   * - Code
     - State
     - Outputs high
   * - 0
     - start (reset)
     - ``preset``
   * - 1
     - flush
     - ``preset``
   * - 2
     - trial preset
     - ``preset``
   * - 3
     - trial wait
     - none
   * - 4
     - acquisition preset
     - ``preset``, ``cp_en``
   * - 5
     - acquire
     - ``cp_en``
   * - 6
     - hand-off
     - ``cp_en``, ``sel_corr``
   * - 7
     - run
     - ``cp_en``, ``sel_corr``, ``out_en``, ``arm``, and ``pwcl_en`` from the second cycle
   * - 8
     - drop
     - ``cp_en``, ``sel_corr``
   * - 9
     - cal_fail
     - ``preset``

Verification
------------

The testbench (``tb/``, run by ``make logic``) simulates the logic in Icarus
through cocotb and closes its loops around the phase-domain model's core. The
model runs 8 reference cycles for each ``clk_div`` edge with the logic's outputs
and feeds its flags back, and ``clk_div`` has no edges while the model's live
missing flag is high. The bench reads ``miss_clr`` while ``clk_div`` is high
and hands it to the model in the first reference cycle after the edge only, as
the lock detector takes its rising edge. Each case below is one test, and the
bench prints the number of cases that fail as ``failures``. The reset test
counts the output bits that hold x or z during and after reset, with every
address read, and prints them as ``unknown_outputs``.

The loop run loads the same two files (``rtl/sync2.sv`` and ``rtl/dll_logic.sv``)
into ngspice through d_cosim with Icarus. There the ports follow the module's
order, inputs in one list and outputs in the other, and each bus is listed MSB
first.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - reset
     - every output bit known during and after reset
   * - preset through reset (typ 600 MHz)
     - ``preset`` high 1 ns after ``rst_n`` falls with ``clk_div`` stopped,
       through 1 µs of reset without a clock, 4 ``clk_div`` edges with
       ``rst_n`` low and 1 µs after the release without a clock, then no fall
       until the release of the first trial, which follows the 2 edges of the
       flush, and the cold start checks from there
   * - cold start, typ, slow and fast at 300, 450 and 600 MHz
     - search before lock, the band that the search must pick from the model's
       delays at ``vsearch``, ``sel_corr`` only on two clean samples taken
       after the three skipped ones and with the model's error inside the
       window, enables together 3 cycles later on a clean sample, ``ready``
       after 8 quiet samples, a ``miss_clr`` pulse on every edge from the
       second and none while ``clk_div`` is low, output enabled within 512
       reference cycles of reset, lock held for 512 more
   * - calibration too slow (104 MHz) and too fast (1274 MHz)
     - exactly two searches, then ``cal_fail`` held, and no ``sel_corr``,
       ``out_en``, ``ready`` or lock status at any time
   * - acquisition at a loop gain of 0.02 from 400 ps early (600 MHz, typ with
       straight line and pump curves), run once with the model's flag and once
       with ``lock_miss`` forced low under ``preset``
     - one search, 3 or more samples with a miss after the release, ``sel_corr``
       on the first two clean samples and never on skipped ones, then the cold
       start checks
   * - miss after the hand-off (``lock_miss`` forced high in the first cycle
       after ``sel_corr`` rose, typ 450 MHz)
     - ``out_en`` and ``arm`` rise one edge later than usual, on a clean
       sample, ``pwcl_en`` one edge after them, and the hand-off is kept
   * - loss of lock (``lock_miss`` forced high)
     - ``out_en`` and ``ready`` fall after 4 to 6 edges, ``preset`` after them,
       full search and a new lock
   * - reset in operation
     - ``preset`` set and every other output and the status cleared at once,
       then a full cold start
   * - reference stops at 600 MHz and returns at 300 MHz, and the reverse
     - no ``clk_div`` edge while stopped, output closed, full search, one
       ``missing_clr`` pulse after two clean samples and before ``out_en``,
       ``missing`` clear in the sample that opens the output, the new
       frequency's band
   * - manual band
     - no search, the manual band throughout, register read-back
   * - status and self-test
     - status bits in lock, self-test clear in lock and each forced flag in its
       own bit

Every case also checks that ``preset`` and ``out_en`` are never high together
and that ``out_en`` is low on the edge before ``preset`` rises, except where
``rst_n`` falls in operation.

The figures below come from the logic bench (``signoff sim signoff/dll.toml
logic``) at commit a55eb56, around the model's committed corner table, which the
model bench made from block measurements with the drawn line at each corner.

.. list-table:: Reference cycles from reset or from the reference's return
   :header-rows: 1

   * - Case
     - Band
     - ``sel_corr``
     - ``out_en``
     - ``ready``
   * - typ 300 MHz
     - 7
     - 184
     - 208
     - 304
   * - typ 450 MHz
     - 4
     - 176
     - 200
     - 296
   * - typ 600 MHz
     - 2
     - 176
     - 200
     - 296
   * - slow 300 MHz
     - 3
     - 192
     - 216
     - 312
   * - slow 450 MHz
     - 1
     - 184
     - 208
     - 304
   * - slow 600 MHz
     - 0
     - 208
     - 232
     - 328
   * - fast 300 MHz
     - 7
     - 192
     - 216
     - 312
   * - fast 450 MHz
     - 7
     - 192
     - 216
     - 312
   * - fast 600 MHz
     - 5
     - 176
     - 200
     - 296
   * - typ 600 MHz after a reset with ``clk_div`` stopped
     - 2
     - 176
     - 200
     - 296
   * - loop gain 0.02 from 400 ps, 600 MHz
     - 3
     - 208
     - 232
     - 320
   * - miss after the hand-off, typ 450 MHz
     - 4
     - 176
     - 208
     - 304
   * - return at 300 MHz after 600 MHz (typ)
     - 7
     - 208
     - 232
     - 328
   * - return at 600 MHz after 300 MHz (typ)
     - 2
     - 200
     - 224
     - 320

Place and route
---------------

``flow/run.sh`` takes the two RTL files through the stock OpenROAD flow of the
ihp-sg13g2 platform at ``$FLOW_HOME``, reading the SystemVerilog with Yosys's
built-in ``read_slang``. The constraints (``flow/constraint.sdc``) put
``clk_div`` at 75 MHz, give every other input and output 20% of the period
outside the block, and derate cells and nets by 5% early and late. The flow
repairs the slow and the fast corner together (``CORNERS = slow fast``) with
a hold margin of 100 ps. Everything it writes stays under ``build/flow/``.

A few settings differ from the platform's defaults, each for a trap met on this
kit:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CTS_CLUSTER_SIZE``
     - 8
     - Liberty's fanout limit of 8 holds on the clock tree too
   * - ``CTS_BUF_DISTANCE``
     - 50
     - at 100 the root buffer drove 16 sinks
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - the platform's tracks miss the cells' grid (0.48 µm by 0.42 µm)
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - a layer adjustment of 0.3 with the tracks above
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - decap cells placed after routing can break M1.b

After the flow we run the kit's KLayout deck on the GDS (``make drc``) and a
short OpenROAD session (``flow/figures.tcl``) on the routed block with its
OpenRCX parasitics. That session reads the slow, fast and typical Liberty and
gives the worst setup and hold slack at slow and fast, recovery and removal on
``rst_n`` included, and the power at the typical corner, which the flow itself
doesn't load. ``flow/flow_report.py`` turns the reports into the bench's
figures and fails when any report is missing or can't be read.

``violations`` adds the detailed router's remaining markers (its DRC report,
checked against the count in its log), the antenna check after repair, the
electrical violators of the flow's final report (slew, capacitance, fanout)
and every marker of the KLayout deck except the global density and coverage
rules. Those rules are judged on the finished chip after its fill, so a
170 µm block breaks them on its own. They are printed apart as
``density_markers``.

``miss_clr`` is ``clk_div`` gated by a register, so it has no output delay.
Note that the flow's own ``make lvs`` fails as installed, and the script
doesn't run it.

The bench is run with ``signoff sim signoff/dll.toml flow``. Its figures from
the routed and extracted layout were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst slack at slow (hold)
     - 0.272 ns
   * - worst slack at fast (hold)
     - 0.115 ns
   * - worst setup slack (slow, fast)
     - 3.94 ns, 4.00 ns
   * - violations
     - 0
   * - density markers
     - 12
   * - power at typical, 75 MHz, default activities
     - 0.647 mW

The block has 331 cells after synthesis and a die of 170 µm by 170 µm at 36%
utilisation. The run takes about 2.4 minutes and 2.9 CPU-minutes with two
threads. ``flow/layout_png.py`` draws the routed block:

.. image:: logic_layout.png
