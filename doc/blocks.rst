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
     - ``ref line fb preset ref_g line_g fb_g early vdd vss``
     - two kit flip-flops on the falling edge of ``line``, cleared by ``preset``;
       ``line_g`` opens one falling edge after release, ``ref_g`` one cycle later;
       ``fb_g`` is ``fb`` through a matched, always open gate; ``early`` latches
       a feedback edge that comes first after release and holds until the next preset
   * - pfd
     - ``ref fb clr up upb dn dnb vdd vss``
     - dynamic phase-frequency detector, three-gate reset; ``up`` while ``ref``
       leads ``fb``; ``clr`` high holds both outputs low
   * - cp
     - ``up upb dn dnb icp preset cp_en vpreset vctrl vdd vss``
     - cascoded pump and its cap_cmim on ``vctrl``; ``up`` sources current into
       ``vctrl``; ``preset`` high or ``cp_en`` low turns the pump off and holds
       ``vctrl`` at ``vpreset``; ``icp`` sinks the bias current from the pump's own
       PMOS diode
   * - dstage
     - ``in out vctrl b0 b1 b2 vdd vss``
     - inverting current-starved stage with a switched cap_cmim load of 1, 2 and 4 units
   * - tcell
     - ``in out vctrl vc1 b0 b1 b2 vdd vss``
     - the eighth stage, a dstage with a series starving pair on ``vc1``
   * - pgen
     - ``in out vdd vss``
     - inverter and AND pulse generator, a high pulse of 60 to 150 ps from each rising edge of ``in``
   * - htd
     - ``set rst force vctrl b0 b1 b2 out vdd vss``
     - half-transparent detector: ``out`` rises on a ``set`` pulse and falls on a
       ``rst`` pulse, each ignored for a hold-off of about 0.44 T after the
       last change of ``out``; ``force`` high holds ``out`` low
   * - dpump
     - ``clk en idp vmid vc1 vdd vss``
     - cascoded duty pump and its cap_cmim on ``vc1``; sinks from ``vc1`` while
       ``clk`` is high and sources while it is low; ``en`` low holds ``vc1`` at
       ``vmid``
   * - gmux
     - ``in0 in1 sel out vdd vss``
     - glitch-free 2:1 clock multiplexer, kit flip-flops on falling edges
   * - lockdet
     - ``ref fb vctrl b0 b1 b2 rst lock vdd vss``
     - ``lock`` high after 8 consecutive cycles with ``ref`` and ``fb`` rising
       within one replica stage, low at the first miss; ``rst`` clears it
   * - bias
     - ``icp idp vpreset vmid vdd vss``
     - constant-gm reference on an rsil resistor with start-up; ``icp`` and ``idp``
       sink 10 uA each; ``vpreset`` is the fastest line control, ``vmid`` is ``vdd/2``
   * - outgate
     - ``clk en force out vdd vss``
     - retimed gate: ``en`` is taken only while ``clk`` is low; ``force`` high
       holds ``out`` low at once
   * - obuf
     - ``in out vdd vss``
     - tapered inverter chain, non-inverting, into 200 fF
   * - div8
     - ``clk out vdd vss``
     - TSPC divide-by-8

The SPICE levels above the leaves only connect them and add the estimated wire
loads (capacitors named ``Cw*``).

.. list-table::
   :header-rows: 1

   * - Level
     - Ports, in order
     - Contents
   * - vcdl
     - ``in t4 t8 vctrl vc1 b0 b1 b2 vdd vss``
     - seven dstage and the tcell
   * - pwcl
     - ``t4 t8 force vctrl b0 b1 b2 clk_fb en idp vmid vc1 clk_corr p4 vdd vss``
     - pgen on tap 4 and tap 8, htd, dpump sensing ``clk_fb`` (the buffer output)
   * - dll_core
     - see ``spice/dll_core.sp``
     - the whole loop
