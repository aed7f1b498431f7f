DLL with pulse-width control: datasheet
=======================================

The IP aligns a 50% clock to a DDR reference. An eight-stage current-starved
line locks to one reference period, and the corrected clock clk_corr rises on a
pulse from tap 8 and falls on tap 4's rising edge. A second loop trims a cell
between tap 8 and its pulse generator from the duty of the buffered output. The measured figures are in the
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

The SystemVerilog logic (``rtl/dll_logic.sv``, described in ``doc/logic.rst``)
drives the control inputs from clk_div.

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
     - main pump enabled; low holds vctrl at vsearch for the band search
   * - sel_corr
     - in
     - 0: feedback from the replica path, 1: from clk_corr
   * - out_en, pwcl_en
     - in
     - output gate open; duty pump running
   * - miss_clr
     - in
     - clears lockdet's miss flag on its rising edge, once a clk_div cycle
   * - missing
     - in
     - holds the output gate shut (the missing-edge flag, not built yet)
   * - b0, b1, b2
     - in
     - load band of every line stage and replica
   * - early
     - out
     - the first detector event after release came from the feedback, or a
       feedback edge followed the reference edge by less than the delay of
       start_ctl's reference flip-flop and its or gate, so a slightly late
       feedback reads as early
   * - lock_miss
     - out
     - a detector comparison fell outside one stage delay since the last clear, or preset is high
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
and the loop can only move up from below one period. The logic first searches
the band from its MSB with vctrl clamped to vsearch, somewhat slower than
vpreset, and keeps the slowest band whose loop delay there is below T, or above
T by less than the early flag's window. The loop can then lock with vctrl above
vsearch, and at the slow corner above vpreset.

Until sel_corr rises, the detector compares the reference with tap 8 through a
copy of pgen and of htd's set path. That copy has the same delay as clk_corr's
rising path, so the hand-off to clk_corr moves the phase only by the mismatch
between the two. The logic counts lock itself from lockdet's miss flag, which
it samples and clears once a clk_div cycle: two clean cycles hand off, and a
clean sample taken after the hand-off opens the output (out_en), and the duty
loop (pwcl_en) starts one clk_div cycle later, once the output is running.

The line carries one pulse for each rising reference edge: start_ctl passes
the edge, then holds the line's input high until tap 4 rises and clears it,
so the pulse is about T/2 wide for any reference duty from 30 to 60%, and the
line never sees the reference's falling edge. A reference that parks high
leaves the line's input low once tap 4 has cleared it.

Example (detector bench in the .ci/run of af63cca, typ, schematic, band 1 at
vctrl = 0.609 V): at 600 MHz the set path p is 175.1 ps, the reset path q
127.0 ps and the line gate g 20.2 ps, so the trimmed cell's duty point
g + 2q - p is 99.1 ps. The line then runs at about 170 ps a stage, and the trimmed cell only has to
cover the few tens of picoseconds by which its delay at vmid differs from
that point.

Drawn line
----------

The line (vcdl: eight stages, their band capacitors and the two trimmed cells)
is drawn in Magic from ``layout/vcdl.tcl`` and takes 141.0 by 9.9 um
(1396 um2). The stages sit in a row at 15.5 um pitch with their seven
capacitor units in two rows above the transistors, and tap 4, tap 8, tc and tr
leave at the lower edge. Every bench that uses the line simulates its
extraction (capacitance only, 321 fF of wiring in all, about 8 to 9 fF on each
stage output).

.. image:: vcdl_layout.png
   :alt: The drawn line, in two halves: stages 1 to 4 above, stages 5 to 8 and the trimmed cells below

Known limits of this revision
-----------------------------

The missing-edge detector is built as a leaf but is not yet wired into
dll_core. The duty monitor and the self-test's phase-error check are not built.
Their rows, and every row still missed, stand in ``signoff/pending`` with the
best figure so far.
