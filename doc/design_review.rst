Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. Each finding below is a case worked through the plan
that broke a requirement. The fixes are in the plan and in the circuits, and none
eases a limit. A second reading of the plan added the cases SR-1 to SR-3, which
came after the first closed loop was started. The first closed loop then showed
that the trimmed cell could not reach its duty point as the line's eighth stage.
The plan was revised, with the trimmed cell moved between tap 8 and its pulse
generator, and read again by a reviewer who had no part in it. That reading
added DR-10 to DR-14. The loop bench's first runs at three corners were then
read as a review, which added DR-15 to DR-20, and a reading of the second
revision of the plan added DR-21 to DR-25. The runs on the drawn line,
continued with the logic held and repeated at 300 MHz, added DR-26 to DR-32,
and a reading of the third revision added DR-33 to DR-37.

"Pending" in the last column means the part that covers the case is not built
yet and stands in ``signoff/pending`` with the rule it must follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With a bare tap-8 feedback, handing off to clk_corr steps the phase by the
       corrected-clock path (about 300 ps at 600 MHz, slow). The line must then
       lock 300 ps shorter than the band search assumed, vctrl rails and the step
       alone trips the lock window.
     - breaks phase error, lock at corners, lock time
     - Input 0 of gmux is tap 8 through a copy of pgen and of htd's set path, so
       search, acquisition and lock see one feedback delay and the hand-off step
       is replica mismatch only.
     - line bench (the whole feedback path: the line with its pulse generators
       in the band decks, the gate and the replica's set path from the paths
       deck; band_fmax and band_fmin); loop bench figure
       ``loop.handoff_step_ps``
   * - DR-2
     - With a fixed cell on tap 8 and the trimmed cell on tap 4, 50% duty needs
       the trimmed cell at 0.1 to 0.5 of its neighbours, but a series starving
       device can only slow it. vc1 rails and the duty stays near 58%.
     - breaks duty, duty_model
     - The trimmed cell is the eighth stage and taps 4 and 8 drive identical
       pulse generators. Untrimmed duty is 50% + p/2T, and 50% needs the cell
       at d + p, a slow-down inside its 1.0 to 2.2 d range.
     - Superseded by the revised plan (DR-10, DR-11): the cell now sits after
       tap 8, where its duty point is g + 2q - p and does not scale with d.
       tcell bench (``tcell.move_ps``, ``tcell.margin_low_pct``,
       ``tcell.margin_high_pct``); loop bench ``loop.duty_err_pct``
   * - DR-3
     - When the reference stops, clk_corr rises once more from tap 8 and never
       gets its tap-4 reset, and outgate only closes while clk_corr is low, so
       clk_out stays high. A preset with out_en high does the same.
     - breaks gate_time
     - preset and the missing flag force htd low, and the logic drops out_en
       before it raises preset.
     - htd bench (``htd.force_low``); missing bench (live about 2T after a
       reference parked high at an odd phase or ended in a runt); the reference
       stop in the loop run is pending until medet is in dll_core
   * - DR-4
     - A reference parked high at an odd phase, or a runt reaching tap 4, puts a
       0.1 T pulse on clk_out long before any missing-edge time-out.
     - breaks min_pulse and the glitch-free strobe
     - htd has a hold-off of about 0.44 T from replica stages on vctrl and band,
       so each phase of clk_corr lasts at least 0.4 T.
     - htd bench, park-high at 0.55 to 0.9 T and a runt, 300 MHz fast and
       600 MHz slow (``htd.min_phase_pct``); the hold-off is now the one of
       DR-14
   * - DR-5
     - The sticky missing flag closed the clock gate after div8, and only logic
       on clk_div could clear it, so after a reference stop the IP stays dead
       with ready high.
     - breaks recovery after a reference stop
     - The clock gate follows medet's live output. The sticky flag goes to the
       logic, which drops ready, re-acquires with a full band search and clears it.
     - logic bench: reference stops and returns; missing bench (live drops on
       the first returning edge, and clr clears the flag); the clock gate on
       transistors is pending with medet's place in dll_core
   * - DR-6
     - The band search read early through a two-flop synchronizer two clk_div
       edges after release and saw the value from before release, so every
       trial failed and the band was always 000.
     - breaks lock_time, logic_bench
     - The logic decides on the third clk_div edge after release, and early
       holds until the next preset.
     - start_ctl bench (``start_ctl.early`` holds); logic bench, band search at
       300, 450 and 600 MHz with every corner's parameters
   * - DR-7
     - With a loop gain up to a = 0.3 the exact bandwidth of the sampled loop is
       0.057 fref, over fref/20.
     - breaks bandwidth
     - a stays within 0.02 to 0.25 (0.046 fref at 0.25), and the model computes
       bandwidth from the sampled response.
     - line bench, which takes the pump's current with the bias leaf and the
       capacitance on vctrl and prints
       a = Icp Kdl / C at every lock point the search can choose (``gain_max``,
       ``gain_min``); model bench ``model.bw_ratio`` from the sampled response
   * - DR-8
     - A time-out from an rsil current into a fixed capacitor spreads 2.8 to 3.1
       times over the crossings, reaching 13 ns (gate_time) or a 0.3 T last pulse.
     - breaks gate_time or min_pulse at the crossings
     - medet mirrors the line's starving current into a band-switched copy of the
       stage load, so its time-out tracks T.
     - missing bench: timeout_300 and timeout_600 (1.4 to 3.0 T) at typ, slow
       and fast, 1.81 to 2.09 T; not yet run at the crossings
   * - DR-9
     - A continuous transistor run with the duty loop starting from mid-trim needs
       about 970 cycles, 6 to 23 minutes a corner, which puts the 30-minute CI
       at risk.
     - degrades CI margin
     - Superseded by DR-23: the loop bench is one transistor run from preset
       codes and voltages with a phase error, 150 cycles and ten fine cycles,
       and the duty loop from vmid is the model's.
     - loop bench (``loop.main_minutes``, ``loop.fine_minutes``); run times in
       the README
   * - SR-1
     - The band search keeps a band whose loop delay at vpreset is just under T
       (slow, 2.00 ns against 1.99 ns). The duty loop then slows the trimmed
       cell by about p and the line, already at its fastest, is left 70 ps
       slow while lock_det stays high.
     - breaks phase_error once the logic searches
     - The search must decide with vctrl slower than vpreset by more than the
       duty trim plus drift, and acquire from vpreset. The line bench already
       credits a frequency to a band only 60 ps inside its range.
     - The search decides at vsearch (cp and bias clamp), checked in the logic
       bench's cold starts at every corner's parameters and in the model's
       ``model.lock_cycles``; the line bench shrinks each band by the trimmed
       cell's measured move plus 20 ps (DR-11)
   * - SR-2
     - With the sticky missing flag holding pfd and both pumps off, re-lock never
       comes after the reference returns. With the live flag instead, an
       unlocked clock reaches the strobe while out_en is still high.
     - breaks recovery after a reference stop
     - The live output controls htd, pfd and the pumps. The sticky flag only
       holds outgate shut, and is cleared after re-lock and before out_en
       rises. In dll_core the ``missing`` input already reaches only outgate.
     - logic bench: sticky flag cleared after lock is seen again and before
       out_en rises; missing bench: live and the flag of the leaf; the wiring
       of live to htd, pfd and the pumps is pending with medet's place in
       dll_core
   * - SR-3
     - After a stop at 300 MHz the reference returns at 600 MHz. Re-acquisition
       keeps the band, feedback lands just before the second reference edge and
       lock_det rises at two periods.
     - breaks lock to one period
     - The logic checks early after every release from preset, re-acquisition
       included, and searches the band again when it is low.
     - logic bench: the reference stops and returns at 600 MHz after 300 MHz
       and at 300 MHz after 600 MHz, each followed by a full band search
   * - DR-10
     - 50% duty alone sets the loop delay to 2(g + 4d + q). With the first
       loop's band 0 and reset path the line stops near 520 MHz at slow.
     - breaks band_fmax, duty
     - The reset side of htd is one squaring inverter into an edge-set reset,
       so q stays under 180 ps and g under 40 ps at slow, and band 0 is sized
       for d = (758 ps - g - q)/4 at slow.
     - htd bench (``htd.q_ps``, ``htd.g_ps`` at slow, rows of the project's
       configuration); line bench at 660 MHz slow and 270 MHz fast with the
       trimmed cell at its duty point
   * - DR-11
     - A trimmed cell on a fixed current does not track its duty point, a sum of
       gate delays, so its move at slow reaches 70 to 125 ps and the line bench's
       60 ps shrink credits a band that runs out of vctrl.
     - breaks band_fmax, phase_error at slow
     - The set path puts the duty point near 90 ps at typ, the cell's delay
       tracks gate delay, and the line bench shrinks each band by the measured
       move plus 20 ps, never under 60 ps.
     - tcell bench (``tcell.move_ps``, a row of the project's configuration);
       line bench
   * - DR-12
     - Locked at 600 MHz, the reference stops and returns at 300 MHz. The held
       band is still faster than T, so no search runs, vctrl rails and the logic
       re-acquires without end.
     - breaks the 300 to 600 MHz range after a stop
     - Every re-acquisition runs the whole band search, and a failed search is
       repeated once before cal_fail.
     - logic bench: reference returns at 300 MHz after 600 MHz and at 600 MHz
       after 300 MHz; calibration that can't succeed
   * - DR-13
     - The lock detector that dropped at the hand-off and at a 50 ps step in the
       first loop makes the logic drop out_en after every hand-off once the
       logic drives the hand-off from lock_det.
     - breaks lock rows, model_agreement, min_pulse
     - Inputs and window are squared to edges under 60 ps at slow before any
       flip-flop samples them, and the flip-flops are clocked from squared edges.
     - lockdet bench with 300 ps input edges, a 30 ps and a 50 ps step
       (``lockdet.held``, a row of the project's configuration); loop bench
       ``loop.miss_after_handoff`` and ``loop.fine_miss`` (lock count now in
       the logic, DR-20)
   * - DR-14
     - A hold-off of N whole line stages cannot stay above 0.4 T at 600 MHz slow
       and below T/2 at 300 MHz fast.
     - breaks min_pulse, or clk_corr at 300 MHz fast
     - The hold-off copies the fall path (line gate, 3.5 replica stages, reset
       path), which gives T/2 - d/2 in lock at both ends.
     - htd bench, park-high at 0.55 to 0.9 T and a runt at 300 MHz fast and
       600 MHz slow (``htd.min_phase_pct``, a row of the project's configuration)
   * - DR-15
     - The settling run's fitted line cost more than the transistor loop and
       ended about 40 ps off the transistor line's lock point. Every restart of
       the transistors from its state failed: restarted 0.6 T after a reference
       edge, the first set pulse fell in htd's hold-off, the pump ran up for a
       period and the feedback came 93 to 147 ps early.
     - breaks lock_typ, lock_corners, phase_error, duty
     - The loop bench is one run of the whole transistor loop with the logic,
       started near lock (DR-23). The ten fine cycles continue from every node
       of its state, with every source at the level it had (DR-22).
     - loop bench: ``loop.locked``, ``loop.continuation_jump_ps``,
       ``loop.fine_miss``
   * - DR-16
     - vc1 is held at vmid until the output opens, and the duty loop then takes
       about 5300 cycles (model) to reach its rest point, so no affordable run
       settles it and ready comes ten times after the lock budget.
     - breaks duty on transistors, delays ready
     - A fixed duty-loop gain (DR-25). Note that dpump still presets vc1 to vmid
       while pwcl_en is low, so the loop run's acquisition runs at vmid
       whatever vc1 it starts from, and the duty loop moves vc1 after the output
       opens.
     - model bench ``model.ready_cycles``; loop bench ``loop.duty_err_pct``
       after the duty loop has run
   * - DR-17
     - The model comparison, an RMS difference over the step, gave 16.6% against
       a run whose time constant was half the model's, so a loop gain off by a
       factor of 2 passed.
     - breaks model_agreement in substance
     - The model is compared with the transistor run on the decay of its preset
       error, from the level that the run's decay is fitted to settle at. The
       figure is the larger of the RMS difference over the decay's amplitude
       and the difference of the fitted time constants.
     - ``loop.model_err_pct``; ``tests/test_measure.py`` (factor of 2 either
       way fails, swapped sign fails)
   * - DR-18
     - The line, model and loop benches shared one block record a corner
       through a file lock, so a bench's figures did not come from its own run,
       and the record took 18 to 23 minutes a corner.
     - breaks the independence of benches, CI time
     - Each bench measures the blocks it uses in its own run folder, within
       5 CPU-minutes a corner.
     - each bench's printed measurement time; no bench reads a file that
       another wrote
   * - DR-19
     - The logic bench closed its loops around a corner table estimated from the
       plan's budgets.
     - breaks logic_bench in substance
     - ``make model-table`` writes ``model/corners.json`` from the model bench
       at every corner, and the table names the commit that made it.
     - logic bench on the simulated table
   * - DR-20
     - CI took 57 minutes and 294 CPU-minutes on 8 cores, about 150 minutes on
       2 cores. 442 of the core's 1361 MOSFETs were the lock detector's counter.
     - blocks landing on a small machine
     - The lock count moves into the logic, and lockdet keeps the window and a
       sticky miss flag. CI stays within 45 minutes and 130 CPU-minutes on 8
       cores.
     - ``.ci/run`` prints its wall and CPU time
   * - DR-21
     - The logic read the miss flag through two flops, so the first two samples
       after a release still came from preset. Lock was flagged before any
       comparison reached the logic, and the real misses then dropped it.
     - breaks lock_time, lock_typ, lock_corners
     - The flag is held set under preset, the logic discards the three samples
       after each release and each hand-off, and the output opens at the third
       clk_div edge after sel_corr.
     - logic bench: acquisition at a = 0.02 from a 400 ps error, and a miss
       just after the hand-off
   * - DR-22
     - Ten fine cycles taken after the reference stop start with medet
       asserted, and a new transient restarts the logic from reset.
     - breaks jitter, duty, phase_error, power
     - The fine cycles come before any stop and continue from the run's state,
       with the logic's outputs held at their levels.
     - loop bench: ``loop.continuation_jump_ps`` (the fine cycles' first edges
       against the run's last)
   * - DR-23
     - A run from rst_n through the band search, acquisition from vpreset and
       the duty loop from vmid needs about 455 cycles, 40 minutes a corner.
     - breaks the loop-run rule and CI time
     - The run starts from preset codes and voltages with a phase error: band
       written, vctrl 100 ps fast of its lock point, vc1 at the duty point and
       the logic in acquisition past its preset, set up by the bench's d_cosim
       wrapper. Acquisition from vpreset and the duty loop from vmid are the
       model's.
     - loop bench's printed cycles and minutes
   * - DR-24
     - Each corner's two-run chain took about 48 minutes, so CI passed 45
       minutes on 8 cores and 120 on 2.
     - blocks landing on a small machine
     - One run a corner of about 25 minutes with its measurements.
     - ``.ci/run`` prints its wall and CPU time
   * - DR-25
     - The two loops share the rising edge, so their sampled loop matrix is
       [[a, a], [b/2, b]]. A duty-loop gain set as a share of a cannot hold at
       every lock point, and at a = 0.25 the pair's bandwidth passes fref/20.
     - breaks bandwidth at the top of the gain budget, duty settling
     - A fixed b = 2 K_t I_dp / C1 of 0.035 to 0.04 at every corner, the gain
       budget capped at a = 0.24, and the model's bandwidth and settling taken
       from both loops together.
     - model bench ``model.bw_ratio`` and ``model.ready_cycles`` at every
       corner; dpump leaf bench
   * - DR-26
     - dpump clamps vc1 to vmid until pwcl_en (about cycle 74), and the duty
       loop's slow mode (about 2/a + 2/b, over 100 cycles) outlasts the run, so
       the fine cycles read a duty still on its way. Run on with the logic held,
       vc1 settled after about 200 cycles at typ and slow and climbed without
       end at fast, with the trimmed cell near its fastest.
     - duty and duty_tight read a transient and can hide a rail
     - The duty is read only at rest, as DR-34 sets out.
     - loop bench: ``loop.vc1_drift``, ``loop.dpump_err_pct`` and the duty at
       rest at 600 and 300 MHz
   * - DR-27
     - At 300 MHz with a 60% reference the loop locks, but vc1 rails and the
       duty sits 1.3% (typ) and 2.4% (fast) low. The second half of the line is
       slower than the first (29 to 206 ps), so the duty point g + 2q - p +
       (D1 - D2) falls with d and drops below the trimmed cell's shortest delay.
       dpump's own rest point is 2% off at fast.
     - breaks duty over 300 to 600 MHz
     - A squarer between tap 4 and stage 5 gives stage 5 the sharp edge that
       stage 1 gets from the line gate, and the hold-off replica copies it. The
       trimmed cell is to cover the loop's rest point with 30% margin each side
       at both lock points, dpump to rest within 0.5% of its input, and the
       model takes the cell and paths at each frequency.
     - loop bench at 300 MHz (project rows, ``loop.trim_reach_300``); model
       bench ``model.duty_err_300_pct``; the rest-point check and dpump's rest
       are pending
   * - DR-28
     - The phase error was read between the detector's inputs, where the loop
       removes it. Between rxo and clk_corr, the specification's quantity, it
       was 15 to 16 ps larger (43 ps at slow), from the reference path's
       heavier and unequal loads.
     - phase_error read in the wrong place
     - ``loop.phase_err_ps`` is clk_corr against rxo, with the detector's offset
       printed beside it, and the two paths' loads are matched.
     - loop bench ``loop.phase_err_ps`` and ``loop.phase_det_ps``; paths bench
       ``paths.mismatch_ps`` (row path_match)
   * - DR-29
     - Reset left preset low and outgate's flip-flop uncleared, so a runt or a
       stuck-high output could leave the core through reset or before the first
       clk_div edge.
     - breaks min_pulse and the clean output at reset
     - preset is high while rst_n is low, and outgate is shut by preset or
       missing.
     - logic bench case ``reset_holds_preset``; outgate leaf bench under preset
   * - DR-30
     - model_agreement missed at slow and fast with two attempts: the run's
       vctrl moved a third more for each ps of error than the DC pump current
       gives the model.
     - breaks model_agreement
     - A third attempt takes the pump's charge per ps from a transient of the
       detector and the pump. It gave 0.78 to 0.93 of the DC figure and moved
       the model away from the runs, so the model keeps the DC current and the
       row stays open with its best figure.
     - loop bench ``loop.model_err_pct``; ``signoff/pending``
   * - DR-31
     - CI figures recorded with helpers on the machine were about twice the
       idle figures.
     - misleads the CI budget
     - CI's time is recorded from a run on an idle machine.
     - ``.ci/run``'s printed wall and CPU time
   * - DR-32
     - At slow and cold the loop deck found no operating point, and at fast and
       hot at low supply the duty sat 1.8% low with vc1 climbing.
     - the loop unverified over part of the specified range
     - The cause is numerical (leakage-only stack nodes), so the loop decks
       carry a 1 TOhm shunt on every node; the loop runs at both crossings
       outside CI with its figures recorded.
     - core operating-point deck; ``make crossings-loop``
   * - DR-33
     - Starting the duty loop at its rest point cannot be done with the
       product's enables: vc1 is clamped until pwcl_en, and a vc1 set alone
       leaves vctrl locked for vmid.
     - duty at rest; lock and min_pulse at the hand-off
     - Rest is found inside the run (DR-34).
     - loop bench
   * - DR-34
     - A rest test of vc1's drift times the trimmed cell's slope reads zero
       where the cell is flat, and a short window hides most of a slow mode.
     - duty at both ends of the range
     - The error dpump still integrates is measured as its net charge a cycle
       over 2 I_dp, in high time. Rest is under 0.1% of T with vc1 not heading
       for a rail. Where the run cannot reach rest, the duty at rest is the fine
       cycles' duty less that error.
     - loop bench ``loop.dpump_err_pct`` and ``loop.vc1_drift``
   * - DR-35
     - A vc1 sweep at fixed vctrl finds a point halfway to where the loop
       rests, since the main loop takes back half of each trim move.
     - the range check passes while the loop rails
     - The trim range is checked at the loop's rest point, with the output path
       and dpump in place and the main loop closed, at both lock points.
       dpump's rest budget is 8.3 ps of high time at 600 MHz and 16.7 ps at
       300 MHz.
     - tcell bench; dpump leaf bench
   * - DR-36
     - Loading the line's first half to match the second costs 2 ps of period
       a ps at slow and shrinks the hold-off.
     - would break line_margin and holdoff_phase
     - The second half is lightened instead, any per-stage load goes into
       every replica, and line_margin and holdoff_phase are rerun at 300 MHz
       fast.
     - line and htd benches
   * - DR-37
     - The two loop runs at full length would need 135 to 193 CPU-minutes
       against 160 for all of CI.
     - CI time
     - The runs with the logic end a few cycles after the output enable and go
       on with it held, the 300 MHz run steps at 66 ps, and rest is read as in
       DR-34. With both runs in CI ``make check`` took 201.8 CPU-minutes, so the
       300 MHz run (about 40 of them) now runs outside CI through
       ``make loop-300``, with its figures in ``doc/loop_300.rst`` and its four
       rows pending with those figures.
     - ``.ci/run``'s printed times; ``make loop-300``
