DLL with pulse-width control: datasheet
=======================================

The IP aligns a 50% clock to a DDR reference. An eight-stage current-starved
line locks to one reference period, and the corrected clock clk_corr rises on a
pulse from tap 8 and falls on a pulse from tap 4. A second loop trims the eighth
stage from the duty of the buffered output. The measured figures are in the
README's table of results, each with the run that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Reference frequency
     - 300 to 600 MHz (T = 1.67 to 3.33 ns)
   * - Reference duty cycle
     - 30 to 60%
   * - Supply
     - 1.2 V +/- 5%
   * - Temperature
     - -40 to 125 C
   * - Output load
     - 200 fF on clk_out

Ports of dll_core
-----------------

In this revision the control inputs come from the testbench. The logic that
will drive them (start-up, band search, lock and loss of lock) is not built yet.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - reference clock, CMOS levels
   * - clk_out
     - out
     - corrected clock into 200 fF
   * - clk_div
     - out
     - reference divided by 8 for the logic
   * - preset
     - in
     - high: vctrl clamped to vpreset, line and detector gated, htd forced low, pumps off
   * - cp_en
     - in
     - main pump enabled; low holds vctrl at vpreset
   * - sel_corr
     - in
     - 0: feedback from the replica path, 1: from clk_corr
   * - out_en, pwcl_en
     - in
     - output gate open; duty pump running
   * - missing
     - in
     - holds the output gate shut (the missing-edge flag, not built yet)
   * - b0, b1, b2
     - in
     - load band of every line stage and replica
   * - early
     - out
     - the first detector event after release came from the feedback
   * - lock_det
     - out
     - detector inputs within one stage delay for the last 8 cycles
   * - vctrl, vc1
     - analog
     - line control and trim voltages, brought out for test
   * - clk_corr
     - out
     - corrected clock before the output gate
   * - vdd, vss
     - supply
     - 1.2 V and ground

Operation
---------

While preset is high the pump holds vctrl at vpreset, the fastest line setting,
and the line empties. After release the start-control flip-flops open the line
on the first falling reference edge and the detector's reference input one
cycle later, so the first detector event is a feedback edge (early goes high)
and the loop can only move up from below one period. The band must be the
slowest one whose fastest loop delay is still below T.

Until sel_corr rises, the detector compares the reference with tap 8 through a
copy of pgen and of htd's set path. That copy has the same delay as clk_corr's
rising path, so the hand-off to clk_corr moves the phase only by the mismatch
between the two. out_en and pwcl_en then open the output and start the duty
loop.

Example: at 600 MHz the line locks with about 150 to 200 ps a stage. The
pulse generators and the htd set path add about 230 ps at typ, so tap 8 sits
230 ps ahead of the next reference edge and clk_corr's rising edge lands on it.

Known limits of this revision
-----------------------------

The trimmed cell cannot slow down enough to bring the duty to 50% at 600 MHz,
because the pulse generators and htd's reset path add more delay than the plan
assumed (see the design failures). The missing-edge detector, duty monitor,
logic, model and layout are not built, and their rows stand in
``signoff/pending``.
