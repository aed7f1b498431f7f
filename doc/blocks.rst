Blocks and ports
================

Every leaf is an xschem schematic in ``xschem/`` whose netlist ``make`` writes to
``build/xschem/NAME.spice``. Supplies are always the last two ports, ``vdd vss``.
Band bits ``b0 b1 b2`` are CMOS levels, ``b0`` the least significant. A higher
``vctrl`` makes every line stage faster, and a higher ``vc1`` makes the trimmed
cell faster.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Ports, in order
     - Function
   * - rx
     - ``in out vdd vss``
     - CMOS receiver, non-inverting, drives the line gate, the dummy gmux and div8
   * - start_ctl
     - ``ref line fb t4 preset ref_g line_g fb_g early vdd vss``
     - two kit flip-flops on the falling edge of ``line``, cleared by ``preset``;
       ``line_g`` opens one falling edge after release, ``ref_g`` one cycle later;
       ``line_g`` rises with ``line`` through a pass gate, is held high after a
       latch shuts the gate, and is cleared by the rise of ``t4`` (tap 4); the
       gate opens again once ``line`` is low, so the line carries about T/2
       for any input duty;
       ``fb_g`` is ``fb`` through a matched, always open gate; ``early`` latches
       a feedback edge that comes first after release, or that follows the
       reference edge by less than the delay of the reference flip-flop and
       the or gate, and holds until the next preset
   * - pfd
     - ``ref fb clr up upb dn dnb vdd vss``
     - dynamic phase-frequency detector, three-gate reset; ``up`` while ``ref``
       leads ``fb``; ``clr`` high holds both outputs low
   * - cp
     - ``up upb dn dnb icp preset cp_en vpreset vsearch b0 b1 b2 vctrl vdd vss``
     - cascoded pump and its cap_cmim on ``vctrl``; ``up`` sources current into
       ``vctrl``; the current is ``icp`` scaled by 16/(16 + 8 b) with the band code
       b; ``cp_en`` low holds ``vctrl`` at ``vsearch``, and ``preset`` with
       ``cp_en`` high holds it at ``vpreset``
   * - dstage
     - ``in out vctrl b0 b1 b2 vdd vss``
     - inverting current-starved stage with a switched cap_cmim load of 1, 2 and 4 units
   * - tcell
     - ``in out vc1 vdd vss``
     - trimmed cell after tap 8, non-inverting; delays only the rising edge of
       ``out``, by a series device on ``vc1`` beside a floor device
   * - pgen
     - ``in out vdd vss``
     - inverter and NOR pulse generator with a three-inverter delay, a high
       pulse of about 80 to 200 ps from each rising edge of ``in``
   * - htd
     - ``set rst force vctrl b0 b1 b2 out vdd vss``
     - half-transparent detector: ``out`` rises on a ``set`` pulse and falls on
       the rising edge of ``rst`` (tap 4, squared by one inverter), each ignored
       for a hold-off after the last change of ``out``; the hold-off copies the
       fall path (a pass gate like the line gate, three and a half dstage and the
       squaring inverter), about T/2 - d/2 in lock; ``force`` high holds ``out`` low
   * - dpump
     - ``clk en idp vmid vc1 vdd vss``
     - cascoded duty pump and its cap_cmim on ``vc1``; sinks from ``vc1`` while
       ``clk`` is high and sources while it is low; ``en`` low holds ``vc1`` at
       ``vmid``
   * - gmux
     - ``in0 in1 sel out vdd vss``
     - glitch-free 2:1 clock multiplexer, kit flip-flops on falling edges
   * - lockdet
     - ``ref fb vctrl b0 b1 b2 rst clr miss vdd vss``
     - ``miss`` set by any ``ref`` edge whose ``fb`` edge lies more than one
       replica stage away, cleared by the rising edge of ``clr``, and held set
       while ``rst`` is high; a clear edge removes a miss only once ``ref``
       and ``fb`` have both been low since that miss
   * - bias
     - ``icp idp vpreset vsearch vmid vdd vss``
     - constant-gm reference on an rsil resistor with start-up; ``idp`` sinks
       10 uA; ``icp`` comes from a copy of the line's starve device at
       ``vsearch``, so the pump current follows the line's speed; ``vpreset``
       (0.70 vdd) is the fastest line control used, ``vsearch`` (0.60 vdd) the
       band search's, ``vmid`` is ``vdd/2``
   * - outgate
     - ``clk en force preset out vdd vss``
     - retimed gate: ``en`` is taken only while ``clk`` is low; ``force``
       (``missing``) or ``preset`` high holds ``out`` low at once and clears the
       flip-flop, so the gate opens again only on a falling ``clk`` edge
   * - obuf
     - ``in out vdd vss``
     - tapered inverter chain, non-inverting, into 200 fF
   * - div8
     - ``clk out vdd vss``
     - TSPC divide-by-8
   * - medet
     - ``ref arm vctrl b0 b1 b2 clr preset vdd vss live flag``
     - missing-edge detector: each rising ``ref`` edge refills a timing node,
       which a 1/8 copy of a stage's pull-down on ``vctrl`` drains into a load
       switched by the band bits like a stage's, so ``live`` rises about 2T
       after the last edge (1.8 to 2.1 T at every corner) and drops on the
       first returning edge; ``arm`` low holds the node full and ``live`` low;
       ``flag`` is set by ``live`` and cleared by ``clr`` or ``preset``, the
       clear winning; not yet in ``dll_core``

The SPICE levels above the leaves only connect them and add the estimated wire
loads (capacitors named ``Cw*``).

.. list-table::
   :header-rows: 1

   * - Level
     - Ports, in order
     - Contents
   * - vcdl
     - ``in t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss``
     - eight dstage, the tcell on tap 8 (``tc``) and its replica copy (``tr``)
   * - pwcl
     - ``t4 tc force vctrl b0 b1 b2 clk_fb en idp vmid vc1 clk_corr p4 vdd vss``
     - pgen after the trimmed cell, htd reset straight from tap 4 (``p4`` is the
       tap-4 stub that the replica detector beside it shares), dpump sensing
       ``clk_fb`` (the buffer output)
   * - dll_core
     - see ``spice/dll_core.sp``
     - the whole loop
