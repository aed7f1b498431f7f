Control logic
=============

``dll_logic`` (``rtl/dll_logic.sv``) runs the DLL's start-up, band search, lock and
recovery on ``clk_div``, the reference divided by 8. It has one clock and an
asynchronous active-low reset, and every output is a flip-flop. Each analog flag
(``early``, ``lock_det``, ``missing``, ``duty_flag``, ``phase_flag``) passes a
two-flop synchronizer, so the logic acts on a flag two edges after it was
sampled. All counts below are in ``clk_div`` cycles unless they say otherwise.

Operation
---------

While ``rst_n`` is low every output is low. The first edge after reset starts
the flush, which holds ``preset`` for 2 cycles with ``cp_en`` low so the line
empties. The band search then tries each bit from the MSB. A trial sets the bit,
holds ``preset`` for one cycle with ``cp_en`` low (``vctrl`` clamped to
``vsearch``), releases ``preset`` with ``cp_en`` still low and keeps the bit if
``early`` is high on the third edge after the release. We can't decide on the
second edge, because the synchronizer there still returns ``early`` as it was
under ``preset``, and every trial would fail. A trial takes 4 cycles, so the
search picks the slowest band whose loop delay at ``vsearch`` is shorter than
the reference period. When the result is band 0, one more trial runs on band 0
itself, and ``early`` low there means that even the fastest band is too slow.

Acquisition holds ``preset`` with ``cp_en`` high for 2 cycles (``vctrl`` at
``vpreset``) and releases it. ``early`` is read again on the third edge after
this release. Once ``lock_det`` has been high on 2 samples in a row,
``sel_corr`` rises and the detector's feedback moves to the corrected clock.
Eight cycles later ``out_en``, ``pwcl_en`` and ``arm`` rise together, and
``ready`` follows once ``duty_flag`` has been low on 8 samples in a row.
``ready`` then stays high until the output closes.

For example, at 450 MHz with the typical corner's parameters the search keeps
band 3, ``sel_corr`` rises 176 reference cycles after reset, ``out_en`` at 240
and ``ready`` at 336.

Failed attempts and cal_fail
----------------------------

An attempt fails when band 0 fails its own trial, when ``early`` is low after
the acquisition release, or when ``lock_det`` does not come within 48 cycles of
that release. The first failure starts again from the flush with the whole
search. A second failure in a row sets ``cal_fail``, which holds ``preset``
high and ``cp_en`` low until reset, with ``sel_corr``, ``out_en``, ``ready`` and
the status lock bit low. Every lock clears the count, so each re-acquisition
gets its own repeat.

Loss of lock and a missing reference
------------------------------------

During the hand-off or in lock, 4 samples of ``lock_det`` low close the output.
In lock, the sticky ``missing`` flag does the same. ``out_en``, ``pwcl_en``,
``arm`` and ``ready`` fall on one edge, and ``preset`` rises on the next, so the
output gate is always shut before the line is cleared. The logic then flushes
and runs the whole search again, because a reference that comes back may have
another frequency and the band that it held can be too fast or too slow.

While the reference is stopped the analog clock gate stops ``clk_div``, and the
logic simply sees no edges. When the reference returns, the logic sees the
sticky flag, closes the output and re-acquires. On the edge where ``lock_det``
is back (the start of the hand-off) it pulses ``missing_clr`` for one cycle if
the flag is still set, and the flag has cleared long before ``out_en`` rises 8
cycles later. A flag that is still set at the end of the hand-off keeps the
output shut and starts the sequence again.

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
     - the first detector event after release came from the feedback
   * - ``lock_det``
     - in
     - the lock detector's flag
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
     - clamp ``vctrl``, gate the line and the detector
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
     - 3:0: sequencer state, 4: early, 5: lock_det, 6: duty_flag, 7: phase_flag
       (all synchronized)

.. list-table:: Sequencer states in the debug register
   :header-rows: 1

   * - Code
     - State
     - Outputs high
   * - 0
     - start (reset)
     - none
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
     - ``cp_en``, ``sel_corr``, ``out_en``, ``pwcl_en``, ``arm``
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
missing flag is high. Each case below is one test, and the bench prints the
number of cases that fail as ``failures``. The reset test counts the output bits
that hold x or z during and after reset, with every address read, and prints
them as ``unknown_outputs``.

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
   * - cold start, typ, slow and fast at 300, 450 and 600 MHz
     - search before lock, the band that the search must pick from the model's
       delays at ``vsearch``, ``sel_corr`` only with ``lock_det`` high,
       enables together 8 cycles later, ``ready`` after 8 quiet samples, output
       enabled within 512 reference cycles of reset, lock held for 512 more
   * - calibration too slow (128 MHz) and too fast (1157 MHz)
     - exactly two searches, then ``cal_fail`` held, and no ``sel_corr``,
       ``out_en``, ``ready`` or lock status at any time
   * - loss of lock (``lock_det`` forced low)
     - ``out_en`` and ``ready`` fall after 4 to 6 edges, ``preset`` after them,
       full search and a new lock
   * - reset in operation
     - outputs and status cleared at once, then a full cold start
   * - reference stops at 600 MHz and returns at 300 MHz, and the reverse
     - no ``clk_div`` edge while stopped, output closed, full search, one
       ``missing_clr`` pulse with ``lock_det`` back and before ``out_en``, the
       new frequency's band
   * - manual band
     - no search, the manual band throughout, register read-back
   * - status and self-test
     - status bits in lock, self-test clear in lock and each forced flag in its
       own bit

Every case also checks that ``preset`` and ``out_en`` are never high together
and that ``out_en`` is low on the edge before ``preset`` rises.

.. list-table:: Reference cycles from reset or from the reference's return
   :header-rows: 1

   * - Case
     - Band
     - ``sel_corr``
     - ``out_en``
     - ``ready``
   * - typ 300 MHz
     - 5
     - 176
     - 240
     - 336
   * - typ 450 MHz
     - 3
     - 176
     - 240
     - 336
   * - typ 600 MHz
     - 2
     - 176
     - 240
     - 336
   * - slow 300 MHz
     - 4
     - 176
     - 240
     - 336
   * - slow 450 MHz
     - 1
     - 176
     - 240
     - 336
   * - slow 600 MHz
     - 0
     - 208
     - 272
     - 368
   * - fast 300 MHz
     - 7
     - 176
     - 240
     - 336
   * - fast 450 MHz
     - 5
     - 176
     - 240
     - 336
   * - fast 600 MHz
     - 3
     - 176
     - 240
     - 336
   * - return at 300 MHz after 600 MHz (typ)
     - 5
     - 200
     - 264
     - 360
   * - return at 600 MHz after 300 MHz (typ)
     - 2
     - 200
     - 264
     - 360
