Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and fix.

Behavioural line ate the 30% input pulse
----------------------------------------
The first behavioural stage was a switched RC, and the 500 ps high phase of a
30% reference at 600 MHz shrank stage by stage until tap 8 lost edges. The
detector then saw one feedback edge in several cycles and pumped vctrl to the
rail. Cause: an RC output never reaches the rail within the pulse, so each stage
switches back earlier than it switched on. Fix: the behavioural stage ramps at a
constant current, as a starved inverter does, and passes a pulse as long as the
high phase exceeds about 2d (2.4d at 600 MHz and 30%). The same margin binds the
transistor line.

Receiver duty distortion at slow
--------------------------------
The first rx sizing distorted the duty by -6.6 ps at slow and a resize overshot
to +9.4 ps. The rising and falling paths of the two inverters were unbalanced.
Interpolating between the two sizings left at most 2.1 ps.

Bias current twice too high
---------------------------
With 4 x 100 um of rsil the constant-gm core gave 22.7 uA at typ. The core runs
in moderate inversion, where the current falls more slowly than 1/R^2. The
resistor went to 4 x 190 um for 9.9 uA.

Glitch-free mux skew of 16 ps
-----------------------------
One a22oi_1 had the two inputs on different pins, so one select state charged an
extra internal node. Two a22oi_1 in parallel with swapped pins bring it to 1.8 ps.

Duty pump offset and mismatch
-----------------------------
Self-cascode tops of 2u/0.5u left slow switched nodes whose tails lasted 300 ps
and gave a +2.2% duty offset. Minimum tops fixed the offset but cut the output
resistance, and mismatch reached 14% at the window ends. 1u/0.5u tops are the
compromise. The mismatch at vc1 = vdd - 0.35 V is still 6.6 to 9.6% and stands
as an open point of the first cut. A separate wide-swing cascode bias is the
next step.

Duty pump vmid hold at slow
---------------------------
1 um hold switches left vc1 5.6 mV off vmid at slow. 2 um switches leave 0.07 mV.

Band capacitors behind pass switches
------------------------------------
With the switch between the stage output and the capacitor, the capacitor only
charged to vdd - Vt and barely slowed the falling edge. In the htd replica the
same arrangement let the far plate be pushed below vss. The capacitor now sits
on the output with its switch from the bottom plate to vss, and a small PMOS on
each bottom plate keeps an unused capacitor from floating.

Starved stage diverged at the bottom of the window
--------------------------------------------------
Starving on vctrl alone made the delay grow without bound below threshold near
0.35 V. Floor devices (an NMOS with its gate on vdd and a PMOS with its gate on
vss) now set the slow end of each band.

Trimmed cell range too short
----------------------------
Series starving devices alone reached only 1.5 to 1.7 d at vc1 = 0.35 V. The cell
now splits its starving current, one tenth direct and nine tenths behind the vc1
devices, and a stacked NMOS pair feeds the PMOS series gate to cut leakage at
low vc1. A wider direct PMOS floor, needed because the rising edge took 2 ns at
low vctrl and vc1, leaves the range at 1.85 d at slow on band 1 at 300 MHz,
short of 2.2 d. That is open.

Pump charge after switch-off
----------------------------
The first pump switched its current sources at the source. The wide mirror's
source node kept feeding vctrl for the rest of the cycle, about 190 ps worth of
charge in lock. The pump now steers each current between vctrl and a dump node
that a follower holds at vctrl. Steering switches of 0.5 um and 0.3 um dropped up
to 0.29 V through body effect and went to 2 um and 1 um.

Detector reset pulse
--------------------
The first detector reset for 191 ps at typ, because a pass gate loaded the
output node and the reset gate's pull-up was weak. upb now comes from an
inverter after up. The three-gate reset spreads 1.91 times from fast to slow,
more than the 80 to 150 ps window allows, and stands at 77.5 ps at fast.

Lock detector window below setup time
-------------------------------------
With a window under about 120 ps the sampling flip-flop's setup time (60 to 90 ps)
ate the window and lock never rose with aligned inputs. In lock the window is
one stage, about T/8, which clears the setup time.

Half-transparent detector missed every other set pulse
------------------------------------------------------
The first htd hold-off (0.39 to 0.47 T) plus its arming gate outlasted the gap
from the tap-4 reset to the next tap-8 set, so clk_corr ran at half rate. A
stronger replica brought the hold-off to about 0.37 T at lock. In the open line
its replica still did not track the line, so at the fast end of vctrl, where
acquisition starts, the replica feedback ran at half rate and the line bench
could not time the path.

Weak pulse on tap 4
-------------------
Inside pwcl, p4 drives 14 fF of route and two htd reset inputs. The first pgen
output reached only 0.82 V and never reset htd, so clk_corr stuck high. A larger
output stage fixed it for fast tap edges. With the slow tap edges of the line at
low vctrl the pulse again reached only 0.89 V.

Kit cell pin order
------------------
Kit cells list their output first (X A VDD VSS). A bench wired sg13g2_buf_1 and
sg13g2_inv_1 input first, and the load inverter fought pgen's output.

Line bench time step
--------------------
A 2 ps print step caps ngspice's time step, and the line bench did not finish in
3 minutes. The line and path benches step at 20 ps, and the loop at 8 ps.

Pulse generator truncated slow tap pulses
-----------------------------------------
The first pgen fed both its NAND and its delay chain from the raw tap. On a slow
starved edge the delayed inverse fell before the tap crossed the NAND threshold,
and p4 peaked at 0.89 V with the line at vctrl = 0.5 V, band 0. The tap is now
squared by two inverters, the first one n-heavy so it trips early, and the pulse
is made from the sharp edge. That adds about 90 ps to the tap-to-pulse delay.

htd hold-off copied from the line stage
---------------------------------------
The htd hold-off chain is now three copies of the line stage with the band
load, so it is a fixed number of stage delays at every vctrl. A first rewrite
still ran at half rate, because the chain driver, an inverter and a NOR added
almost one more stage. Arming set from the chain output directly fixed it. With
three stages the park-high cases of the htd bench leave a 31.9% phase at
600 MHz against 40%, and out stalls wherever the line is slower than T by more
than about a seventh. Four or five stages broke the 300 MHz lock point. Both
stand open.

Duty trim lacks range
---------------------
In the open feedback path at typ, 600 MHz and 30% input, clk_corr sits at 60%
duty with vc1 at vmid and moves only to 62% at vc1 = 0.8 V. The falling edge of
clk_corr comes q after tap 4 (pgen plus the htd reset path, 271 ps) and the
rising edge p after tap 8 (pgen plus the set path, 229 ps). In lock 50% duty
needs the trimmed cell at d + 2q - p, which is 3.1 d here, while the cell reaches
about 2.2 d. Below vc1 = 0.5 V the slowed cell also fails to swing tap 8 within
the narrow 30% phase. The architecture's d + p assumed p and q under 0.75 d, and
with the squared pgen they are 1.4 and 1.6 d. The fix needs a faster reset path
(q well under p) or a trimmed cell that can also speed up, and comes with the
next revision of the pulse-width loop.

Lock detector lost lock in the closed loop
------------------------------------------
In the first closed loop at typ the phase settled within 10 ps, yet lock_det
rose once and fell 12 ns later for good. The flip-flop that samples ref on the
delayed fb let its output follow a falling data input with its clock held high,
and stayed low from then on. ref_g rises in about 300 ps there, because a
drive-1 AND gate in start_ctl feeds the detector, the lock detector's replica
stage and the wire. The same leaf held lock on its own bench, where its inputs
came from kit buffers. Both inputs of the lock detector now pass a matched
sg13g2_buf_2 first, and lock_det then held for the whole 80 ns check. In the
full typical run it still fell at the hand-off, rose again, and fell for good at
the 50 ps phase step, with every feedback edge within 2 ps of its reference.
The root cause inside the kit flip-flop was not isolated and the fault stays
open. The loop bench therefore judges lock from the loop itself (every feedback
edge of the last 30 cycles within T/16, vctrl inside the window) and prints the
flag's state beside it as lock_det_held.

The root cause was found later, on the kit flip-flop alone. It is never
transparent with its clock high. The old window, one lightly loaded replica
stage of 88 to 128 ps at the typical lock point, left almost nothing after the
flip-flop's setup time (72 ps with 60 ps data edges, 137 ps with 300 ps edges),
so the hand-off and the 50 ps step put the sample inside the setup window and
the master resolved a few hundred picoseconds late. Both inputs are now squared
by inverter pairs, the window is a dstage copy carrying a line stage's load and
squared by two gates, and every flip-flop is clocked from a squared edge.

Revised pulse-width loop
------------------------
The duty trim failure above led to the revised plan: the trimmed cell moved
out of the line, between tap 8 and its pulse generator, where its duty point is
g + 2q - p and no longer scales with d. The failures met while building it
follow.

- Reset path too long. A pulse generator on tap 4 plus the detector's reset
  side made q 271 ps at typ. Tap 4 now drives one squaring inverter, an armed
  stack and the output inverter, and q is 126 to 133 ps at typ and 169 to
  180 ps at slow.
- Set pulse too short to flip the latch. A 78 ps pulse pulled the internal node
  only to 0.49 V and the keeper restored it. A longer delay chain in pgen and a
  wider set stack fixed it. The pulse now reaches 205 ps on band-7 tap edges at
  slow (the plan allows 150 ps), and a flatter generator made the fast pulse too
  short for the latch again, so the wider one stays.
- Hold-off too short at 300 MHz fast. Tap 4 carried the 60 um route to the
  replica detector, so the first half of the line ran slower than the hold-off
  copies and the narrowest phase was 39.5%. The replica detector now sits beside
  the main one on tap 4 and its output carries the route to the multiplexer,
  which gives 43.6%.
- A 30% reference shrinks in the line at 300 MHz fast (band 5, vctrl 0.45 V)
  until tap 8 never moves. The detector bench uses a square clock for its
  park-high and runt cases, and the case is open for the line.
- Trimmed cell too slow at its fast end. The first cut with a 2 um input stack
  had a fast end of 88 ps at typ against a 96 ps duty point. Wider input and vc1
  devices bring the fast end to 59 ps at typ. A trim by a vc1 switch onto a
  cap_cmim gave only 20 to 30 ps of range, because the switch's RC was slower
  than the edge.
- Duty pump mismatch. Self-cascoded outputs let the sink current rise 8.7% over
  the vc1 window. True cascodes with their own gate bias, and copies of the
  steering switches in the reference legs, bring the mismatch to about 1%.
- Duty pump rest point. One inverter of skew between the pump's two clock phases
  moved the rest point by 1.6% at typ. The dump switch now takes a later,
  stronger phase, which leaves -0.3% at typ but +1.3% at slow and -1.7% at fast.
  This stays open in the clock splitter.

Line, pump and bias
-------------------
- Band 0 too slow at slow. About 420 ps of the feedback delay lies outside the
  stages at typ, so band 0 first reached only about 600 MHz at slow. Dropping a
  fixed 3.4 fF load from each stage brings it to 669 MHz.
- Flat tuning at the top of the window at fast. With a 0.26 um inverter pair the
  stage was limited by the inverter, not the starve current, and Kdl varied 3.7
  to 4.3 times over the used spans. A minimum-length pair, lighter starving and
  larger band units bring the worst used span to 2.96.
- Loop gain spread over corners. A constant-gm pump current spread Kdl Icp by 12
  to 16 times over corners. The pump current now comes from a copy of the line's
  starve device biased at vsearch, and scales with the band code, which keeps
  a within 0.048 to 0.187 at every lock point the search picks.
- Replica detector at half rate in the open line. At a long input period each
  tap-4 reset fell inside the hold-off after the previous set, so the feedback
  rose on every other edge. The line bench now clears both detectors before each
  edge, as the loop does in lock.
- A net label placed where two wires cross joined vctrl to the pump's dump node
  in the cp schematic, and xschem exited with an error. The label was moved.

Lock detector and phase detector
--------------------------------
- The detector's reset pulse spread 1.9 to 2.6 times from fast to slow for every
  plain delay tried (inverters, a MOS into cap_cmim, an rsil RC). A PMOS gate
  capacitor on the reset node, charged by strong series pull-ups with swapped
  inputs, brings the spread to 1.85 and the pulse to 80.5 to 149.1 ps, just
  inside 80 to 150 ps.
- The first form of the sticky miss flag took each sample from the input's
  first inverter, to save the sharp copies. That node also drives the stage's
  inv_4, and with 300 ps input edges it switched in 106 ps at typ, against
  60 ps. The inv_2 copies stay, each followed by another inv_2 for the
  polarity.
- In the next form a miss held the flag's reset until that side's next
  comparison. At slow the bench's clear came 360 ps after the comparison that
  followed a miss, the old miss still held the reset, and the sample after the
  clear saw it a second time (kept was 0). A miss lasting a whole period is
  counted twice whenever a clear follows a comparison closely. Both samples
  now reset while ref and fb are both low, so a miss holds the reset for about
  0.4 T.

Model, logic and loop bench
---------------------------
- Band bits on a number. The model's block decks passed vdd as a literal in an
  instance line, which SPICE reads as a node named 1.2, so every set band bit
  went to an unsourced node. The bits now come from a node driven by a source.
- Duty loop called settled while it still drifted. The first check looked only
  at the spread of the last cycles, which a weak duty pump passes while still
  moving. The simulated duty must now agree with the static rest point within
  0.1%.
- The logic bench could not import the model, because cocotb's runner replaces
  PYTHONPATH with its own path. The bench now puts the project on the path
  before it starts the runner.
- With d_cosim in the deck, XSPICE lowered trtol to 1 for every device and the
  transient took many more steps. The deck has no analog code model, so
  ``xtrtol=7`` keeps the default.
- The logic never handed off in the first runs with the revised circuits. On the
  older circuits lock_det never rose (the lock detector fault above), and on an
  intermediate revision the replica set pulse landed inside the detector's
  hold-off during acquisition, so the feedback came every second cycle.
- The replica detector still lost every second set pulse after the release from
  vpreset, with vc1 held at vmid. The hold-off after a reset ends when k rises,
  and k was pulled up by two 1.2 um PMOS in series under the gates of the arm
  devices, so it rose 169 ps after c4 fell and the set pulse arrived as k was
  only starting to rise. The pull-up pair is now 3 um and 4 um, and the set
  comes about 65 ps after k at typ. Only k's fall is a copy of the reset path,
  so the hold-off before a reset is unchanged.
- The corrected duty sat 2.36% (typ) and 3.8% (slow) below 50% at 600 MHz in
  the model bench. outgate's and3_2 rises through a three-high NMOS stack, so
  with obuf the output path took 46 to 69 ps off clk_out's high time, and the
  duty loop needed a trimmed-cell delay below its minimum, with vc1 at the top
  of its window. An n-heavy first stage in obuf (pmos 0.75 um, nmos 1.3 um)
  turns the skew into +10 to +23 ps, and vc1 now rests inside its window
  (0.19% to 0.76% in the model bench).
- The hand-off lost a feedback edge. The multiplexer was the usual glitch-free
  clock switch, with each enable clocked by its own input's falling edge and
  the two enables cross-coupled, so the output stayed low for one cycle of the
  new input. The detector saw a reference edge with no feedback edge, the pump
  ran up for a whole period and the loop slipped by about 60 ps at slow. The
  two inputs are within tens of picoseconds of each other at the hand-off, so
  both enables are now clocked together when both inputs are low.
- The fitted line first used a linear ramp with a sharp comparator per stage.
  Its delay moved by up to 9 ps a stage with the simulator's step, because the
  step control saw no curvature at the edges. Each stage now slews with soft
  limits, and its slew is calibrated against delay at the start of the run.
- The ten transistor cycles that should start in lock lost the feedback edge in
  flight and the next ones, and the loop relocked with vctrl 0.1 to 0.15 V
  higher. Two causes, found in turn:

  - The run started its line from the fitted line's stage voltages. Each
    dstage inverts and each fitted stage does not, so half the taps started
    upside down; and no state of the transistor line matches the fitted
    line's ramps in any case. The line's state now comes from the transistor
    line's own run, with the core's tap loads, over the settling run's last
    three cycles of the line gate.
  - With that state, the line still lost every edge: the transistor line eats
    the reference's 30% pulse at the lock point the block benches give.
    Hand runs of the line alone with its tap loads, at typ, band 1, vctrl
    0.627 V (the loop bench's line deck with a pulse source; schematic): a
    pulse of 0.3 T never reached tap 8, while 0.4, 0.5 and 0.6 T passed every
    edge. The front of a narrow pulse is slower than its back in each stage,
    so it shrinks from 510 ps to nothing in six stages. The line bench
    measures with a 50% input, and the fitted line passes any pulse, so
    neither showed it; the behavioural line met the same limit (first entry).
  - Fix: start_ctl now shapes the line's pulse. The pass gate still passes
    the reference's rising edge (g unchanged); a latch then shuts it, a weak
    holder keeps line_g high, and tap 4's rise fires a clear that lasts until
    line_g is low. The gate opens again once the reference is low. The line
    carries about T/2 for any input duty: the start_ctl leaf bench gives
    54.4% for both a 30% and a 60% reference at typ. Two earlier tries in
    hand runs: a holder alone until tap 4 passed 30% everywhere, but with a
    60% reference at slow the pulse stayed 0.6 T wide and tap 4 was still
    high when the next set came, so the detector missed it; a clear on tap
    4's level shut the pass gate 520 ps after the rise at typ, after the 30%
    reference had already fallen, and let the fall through.
  - The first form of the clear armed only while tap 4 was low. In the
    detector bench at 300 MHz, a reference parked high 0.55 T after its
    last edge left a gap that died in the line, tap 4 stayed high, and
    line_g stayed high for good. The clear now also arms while the
    reference is low, so it recovers on the reference's next fall. The
    detector bench's narrowest clk_corr phase, with the reference parked
    high or sending a runt, went from 36.6% to 46.0% at typ (CI's run of
    49aea1d).
  - Still open: the runs in lock restart 0.6 T after a reference edge, on
    clk_corr's fall and inside the detector's hold-off, so the main detector
    misses the first set and the pump runs up for a period. A hand run that
    restarts 0.15 T after the edge starts cleanly (listed as lock-restart).

Runs in lock restarted from another run
---------------------------------------
The two-run loop bench stopped a settling run whose line and divider were
fitted models, then started ten transistor cycles from its node voltages.
Every form of that restart failed. The fitted line ended about 40 ps from the
transistor line's lock point, no state of the transistor line matched the
fitted stages' ramps, and the restart instant (0.6 T after a reference edge)
fell on clk_corr's fall, inside the detector's hold-off, so the first set
pulse was lost and the pump ran up for a whole period. Cause: a state carried
from one circuit into another, taken at an instant when a latch was busy.
Fix: the loop bench is one run of the whole transistor loop with the logic.
It starts from preset codes and voltages with the line about 100 ps fast, and
the bench's d_cosim wrapper holds the logic in acquisition from time 0. The
ten fine cycles continue from every node of that same run, stopped 0.15 T
after a reference edge with clk_corr set and no reset under way, and the
reference source starts high there.

Line's first pulse after preset
-------------------------------
In the first runs of that bench at typ (band 1, line started 100 ps fast), the
first pulse after release took 1.62 ns from line_g to tap 8 against 1.21 ns
for the pulses after it. The replica detector then held its high phase for
the hold-off, so its low-phase hold-off dropped the second set pulse, and the
main pump ran up for one period (vctrl +60 mV). At slow and fast the logic's
first acquisition failed its early check and locked only on a retry.

Cause (found with the line decks of the block measurements, band 0 at
vctrl = 0.35 V, typ, schematic): the band capacitors of a band that is off
hang from the stage output with their bottom plates on an nmos switch that is
off, so the bottom plate floats. While an odd stage's output rests high
through the preset, its bottom plates leak to ground, 1.2 V below the top.
The first falling edge then drives them to -0.62 V, which turns the off switch
on from its source side, and the stage pulls down the whole capacitor once.
The next edges take them to -0.44 and -0.39 V as the plates pump up to about
+0.8 V with the output high, and the delay settles within three or four edges.
The even stages, whose outputs rest low, show no such step.

Fix: each bottom plate of an odd stage gets a minimum pmos to the stage
output, gated by its band bit, so an off plate rests at the output's level
(dstagek). The line rests low whenever start_ctl holds line_g low, so only the
odd stages rest high. Hand runs of the band 0 deck at typ compared three forms
(delay from line_g to p8r at the slow and fast ends of the window, settled):

============================================  ==========  ==========  ===========
Form                                          slow end    fast end    first pulse
============================================  ==========  ==========  ===========
no keeper                                     1683 ps     885 ps      2367 ps
0.15/0.5 um keeper on every stage             1811 ps     947 ps      1796 ps
0.15/0.13 um keeper on every stage            1740 ps     913 ps      1724 ps
the same keeper held off (gate at vdd)        1733 ps     908 ps      2328 ps
0.15/0.13 um keeper on the odd stages only    1710 ps     900 ps      1693 ps
============================================  ==========  ==========  ===========

The cost is the keepers' junctions on the stage output, not their channel
(the form held off is as slow as the one switched on). The odd-stage form
costs 1.6% of line delay, and the line bench's fmax_margin_pct at slow fell
from 8.9% to 7.5%. The dstagek leaf bench rests the stage high for 200 ns and
shows its first falling edge within 0.1 ps of the settled ones, with the plate
above -0.05 V. In the loop runs of this change the first attempt locks at
every corner with no retry, and the hand-off comes at cycle 42 at typ and slow.

Paths deck cut short
--------------------
With the keepers the paths deck failed at typ and slow: the replica's set
pulse after line_g's third edge came after the deck had stopped. Cause: the
deck stopped one lock period after the last source edge, but the receiver and
the line gate come before the line, so the chain to p8r took 1.83 ns of a
1.78 ns allowance at slow and had passed only by a few ps before. Fix: the
last cycle runs 1.3 lock periods.

Block measurements over their budget
------------------------------------
One set of block measurements took 16.5 to 21.4 CPU-minutes a corner (CI of
0d7ed59) against the plan's 5, 15 to 16 of them in the eight band decks, and
the line, model and loop benches each make a set. Each band deck carried
start_ctl (206 MOSFETs, its flip-flops evaluated at every time step) and the
replica detector (74) around a line of 100, so 410 devices ran for every
point of the line. The band decks now hold the line, both trimmed cells and
both pulse generators alone, driven by a kit buffer whose edge at line_g is
about the one that the receiver gives through start_ctl's gate. start_ctl's
loads on line_g and tap 4 and the detectors' reset and set inputs stand as
capacitors measured in their own small decks, and the line gate g and the
replica's set path (the set pulse to fb_rep, 93 ps at typ and flat over vctrl
within 2 ps) are timed once in the paths deck at the 600 MHz lock point and
added to every point. A band deck takes 13 to 22 CPU-seconds. Two things were
found on the way: putting start_ctl in the capacitance deck made its
operating point five times slower (it has a deck of its own now), and the
transmission gate's side of line_g read 344 fF at mid-supply, where the
gates on it amplify, so start_ctl's loads are taken low and high and averaged
(20 fF on line_g). A whole set now takes 4.2 to 5.7 CPU-minutes a corner,
depending on the machine's load and speed.

Step ceilings on the short benches
----------------------------------
To keep CI inside its budget, the paths, trimmed-cell, lock detector and
detector-reset decks got a ceiling on ngspice's time step above their print
step, each checked against the finer step first. The pfd deck's first choice,
20 ps, read the reset pulse 1.3 ps short at fast (79.1 ps), which failed
detector_reset there in CI; 10 ps reads it within 0.2 ps of a 2 ps ceiling and
stays. The detector bench's reference-fault deck was tried at a 20 ps step
too: its runt case then read the narrowest clk_corr phase as 7.8% at typ
against 48.2% at 10 ps, with the other cases within 0.3%. That deck keeps its
10 ps step. The runt case therefore sits near a race between the runt and the
hold-off, which has not been looked into.

Crossings
---------
- The pfd, rx and div8 benches could not start at ss, 1.14 V and -40 C. The
  detector's and the divider's dynamic nodes have no DC path and leak too
  little there, so the operating point failed and every node went to NaN. The
  pfd bench now clears every detector for the first 0.5 ns, and the rx and div8
  benches put 1 Tohm from every node to ground. The paths deck of the detector
  and trimmed-cell benches fails the same way there and is not mended yet.
- At fast, hot and low supply the detector bench's first estimate runs band 0
  at vdd/2 with a 0.5 ns pulse every 1.49 ns, and the pulse dies between tap 4
  and tap 8, so the trimmed cell never rises. The bench's choice of operating
  point is the first suspect, and whether the line itself loses the pulse there
  is not settled.

Slow-corner paths of the pulse-width loop
-----------------------------------------
- q at slow went from 168.0 to 180.6 ps when start_ctl began clearing the
  line pulse at tap 4, yet the clear's own inverter and route cost only
  3.3 ps. The rest came from the lock point. Before the clear, the 50% pulse
  died in the line below about 0.6 V at slow, so the detector bench's lock
  search paired the wrong edges (3.0 ns at 0.57 V) and settled at 0.748 V.
  With the clear it finds the true 600 MHz point, 0.553 V, where tap 4 rises
  in 632 ps (10 to 90%) instead of 450 ps. Hand runs of the paths deck at
  slow, schematic: 168.0 ps (old start_ctl) and 171.3 ps (new) at 0.748 V,
  180.7 ps at 0.553 V. We cut the squaring inverter's load (htd's reset
  pmos from 7 to 5 um) and widened pgen's input nmos from 1.6 to 2 um, so the
  duty point g + 2q - p stays put: q 174.1 ps and p 242.6 ps at 0.553 V.
  The detector bench (signoff sim, schematic) then gives q of 174.3, 127.5
  and 65.8 ps at slow, typ and fast. Its duty point at fast, taken at the
  300 MHz lock point, fell from 26.3 to 9.7 ps, below the trimmed cell's
  shortest delay there, which is worth about 0.3% of duty at 300 MHz.
  A wider squaring nmos (4 um) gave q 163.6 ps, but its load on tap 4 slowed
  the line by 11.6 ps, so it was left out.
- The hand-off step is 34.8 ps at slow in a steady 600 MHz run at the lock
  point with the detectors loaded as in the core (hand run, schematic). The
  main set pulse p8 carries 5 fF of route in pwcl and the replica's p8r
  carries none in dll_core, and pgen drives a slow edge into the set stack,
  so those 5 fF alone cost 32.6 ps (2.2 ps without them). outgate's input on
  clk_corr, with nothing like it on fb_rep, adds 5.6 ps. dll_core now puts
  the same 5 fF estimate on p8r. outgate's input load is not copied onto
  fb_rep yet. The paths deck also loads clk_corr with five inverters and
  fb_rep with three cells, unlike the core.
- start_ctl's clear is slow at slow. Tap 4's slow rise takes 232 ps to flip
  the small inverter, the nor2 takes 113 ps and the pull-down 86 ps, so the
  line pulse ends 431 ps after tap 4 and is 0.64 T wide at 600 MHz. In a
  steady 600 MHz run at the lock point its low gap shrinks to about 150 ps at
  the trimmed cell, and pgen drops the set pulse after two cycles. An n-heavy
  inverter (0.22/0.6 um) brought the clear to 340 ps, and a series pull-down
  gated by tap 4 and arm to 345 ps (1 um) and 228 ps (2 um); with the
  narrower pulse the line then ran 130 ps slower, so none was kept. Still open.
- The line bench's band 0 at slow gives 1.49 ns at the top of the window
  (646.9 MHz after the 60 ps shrink, 7.8% margin), and q does not enter it,
  since the shrink sits at its floor and the bench times g + 8d + d_t + p.
  Stage 4 takes about 200 ps against about 105 ps for its neighbours,
  because tap 4 carries both squaring inverters, start_ctl's inverter and
  21 fF of route. Three attempts, band 0 of the bench's deck by hand: the
  wider squaring nmos with a faster set path (7.57%), a stronger pgen output
  (7.78%) and the change above (8.24%).

Duty pump gain over corners
---------------------------
The first duty pump put 2 uA into about 1.1 pF, a gain b of about 0.0014 a
cycle, so the duty loop needed thousands of cycles from vmid. The pump now
steers two units of idp (4.1 uA at typ) into the trimmed cells' gates, its
own drains and the route, about 83 fF, with no cap_cmim. From the dpump leaf
bench's static currents b is 0.0352 at typ, 0.0370 at slow and 0.0410 at
fast, against 0.035 to 0.04. Cause of the miss at fast: the bias's idp rises
to 1.37 times its typ value there while the trimmed cell's slope falls only to
0.885. A wider constant-gm core, a copy of the trimmed cell's current set by
vc1, the icp branch and a source follower from vmid into rsil all rose more at
fast. At 600 MHz the pump's slope against duty is 85 to 91% of its static
currents, and the cause of that is not found.

Duty pump kick at the output enable
-----------------------------------
In the loop run at slow (signoff run of commit 6aa6f60, schematic), vc1 rose
from 0.57 V to about 0.75 V within a few cycles of pwcl_en and out_en rising,
and the duty loop then pulled it back over tens of cycles. Cause: the faster
duty pump puts its 3 to 6 uA into about 83 fF, and it starts integrating as
soon as pwcl_en rises, while outgate opens only once clk_corr is low, so the
pump sees clk_out low for the first cycles and runs up at its full current.
Above about 0.6 V the trimmed cell hardly moves with vc1 at slow, so the duty
loop crawled back at about 1.5 mV a cycle and the duty error at the end of the
run grew with the run's length (1.99% at cycle 170 in a run with the plate
keepers, vc1 still at 0.60 V). Fix: the logic raises pwcl_en one clk_div cycle
after out_en, once clk_out is running. In the same run at slow with that
change, vc1 starts from vmid, falls to 0.49 V by cycle 170, and the duty error
of the fine cycles is 1.34% (schematic, hand runs of the loop bench).

First attempt at slow and fast fails on early
---------------------------------------------
In the same run at slow, and in the runs of commit 0d7ed59 at slow and fast,
the logic's first acquisition after the bench's preset failed its early
check (the line's first pulse after preset came after the first gated
reference edge), so it flushed, preset to vpreset and acquired again, and
locked on that retry. The cause was the line's slow first pulse, fixed by the
plate keepers (see "Line's first pulse after preset"). The loop bench still
counts retries (``loop.retries``) and takes the decay and the lock from the
last release.

Drawn line too slow at slow
---------------------------
The first drawing of the line (stages at 15.5 um pitch, band capacitors in two
rows above the transistors) put 7.8 to 8.6 fF of extracted capacitance on each
stage output, where the schematic had assumed 4 fF of wire. About 4.5 fF of it
is the cap_cmim units' own plate parasitics, which the kit's model leaves to
extraction and which no layout of seven units per stage avoids. The line bench
then found no band that locks 600 MHz at slow: band 0's delay from line_g to
the replica's set pulse was 1652 ps at the top of the window, against 1490 ps
on the schematic. Hand runs of the band 0 deck on the extracted netlist at
slow, with the starving devices and the inverter scaled, gave 1501 ps with the
starving pair 1.33 times wider, 1466 ps at 1.5 times, 1366 ps at 2 times, and
1379 ps at 1.5 times with the inverter 1.33 times wider. First fix: M3 and M7
1.5 times wider (three units each) and M1 and M2 1.33 times, drawn again at
the same pitch. The redrawn outputs carry 8.1 to 9.0 fF, since the wider
inverter's gate adds to the stage before, and the line bench then gave
618.7 MHz at slow, 3.1% over 600 MHz, which left band 0 slower than one period
at vsearch: the loop and model benches found no band for the search at slow
(a signoff run of that first drawing, which was never committed). Second fix:
M3 and M7 twice their schematic widths of the first drawing (four units), in
taller fingers at the same pitch, which a hand run on that extraction put at
1320 against 1415 ps at the top of band 0.

Starving mirror slow after a vctrl step
---------------------------------------
With only M3 and M7 widened, the mirror's input devices (M5, M6) fed a third
more gate on vp at 1/24 of the stage current, and the band decks of the loop
bench failed their settling check at typ and fast: the first edge after a
vctrl step to 0.42 V was 69 to 93 ps slower than the next. Fix: M5 and M6 grew
with them, back to about 1/16 of M3 and M7 (0.23 and 0.46 um, the nearest
widths on the 10 nm grid that the kit's device generator needs below 0.3 um).

Lock detector lost the early offset
-----------------------------------
With the faster stage, the lockdet bench stopped flagging a feedback edge
0.2 T early at every corner (lock_offset 1 of 2), and a miss between a sample
and its clear was no longer kept (lock_kept 0). At fast the window's delayed
feedback edge reached the early flip-flop 102 ps after the arming gate had
let it out of reset, which is inside the kit flip-flop's recovery time, so the
flip-flop ignored the edge. Cause: the arming gate took its inputs after three
inverters, so it left reset late, and the window, which is one line stage, is
now shorter. Fix: the arming gate takes the first inverter's outputs (ref_n,
fb_n), about two gate delays earlier, and the bench's five rows are met at
typ, slow and fast again (hand runs of the lockdet bench, schematic).


Decay too short to fit its level at fast
----------------------------------------
On the drawn line the search takes band 5 at fast, where the main loop's gain
is low (a about 0.03), and the preset error decays with a time constant of
about 35 cycles. The logic hands off at cycle 42, so the 37 comparisons before
the hand-off span about one time constant, and the fit of the decay's level
could not tell the level from the amplitude. The loop bench stopped there, and
CI's loop rows at fast gave no value (.ci/run of commit 4915635). Fix: where
the decay spans less than one time constant, the run's settled error less the
hand-off step stands in for the level, as it did before the fit, and the bench
prints which it used (``loop.decay_offset_fitted``).

Outgate's preset pin left floating in the duty pump deck
--------------------------------------------------------

Once outgate gained its preset pin, the block measurements' duty pump deck still
built outgate without naming it, so each copy got a floating preset net and some
stayed shut ("a duty pump chain did not measure" in the loop bench at typ). The
deck now ties preset low, as it ties force. The loop bench at typ on a copy with
that fix locked, handed off at cycle 42 and opened the output at cycle 66, with
min_pulse 48.8% and duty error 0.69% (hand run, extracted line).

The line's second half slower than its first
---------------------------------------------

On the loop runs' rising edges, tap 4 to tap 8 took 29 ps (600 MHz, typ) to
206 ps (300 MHz, fast) longer than line_g to tap 4, so the trimmed cell's duty
point fell in proportion to d and at 300 MHz below the cell's shortest delay.
A hand deck of the line with its loads (extracted line of c3465e9, typ 300 MHz)
put it on stage 1: it takes line_g's sharp edge, 260 ps against 426 ps for
stage 5, which answers tap 4's slow ramp. Stage 8, with both trimmed cells on
tap 8, was 17 ps faster than stage 4. A plain buffer after tap 4 gained nothing,
since it switched only near 0.86 V. An n-heavy squarer (0.6/3 um, then 2.4/1.2
um) between tap 4 and stage 5 brings the difference to about -30 ps, nearly
fixed, with the drawn line still signing off. It is on a branch and not merged:
with it the trimmed cell covers no rest point at slow 600 MHz and fast 300 MHz,
so the cell must be resized first.

The duty pump's rest point follows its dump phases
--------------------------------------------------

With the core's edges in its bench (buf_4, outgate, obuf into 200 fF), dpump
rests -31.3 ps of high time from 50% at fast and +18.6 ps at slow (600 MHz).
Current probes on each switch put the error on the steering pairs around the
clock edges: at fast the sink pair's dump on ck3 leaves the sink on one
inverter delay too long, and at slow the source pair's dump on ck1 dominates.
The cascode sources run in weak inversion with time constants near T/3, so
each switch's feedthrough stays on them. Every trial (both dumps on ck1 or on
ck3, the sink dump split, half-width switches) missed 8.3 ps at one corner. The
best, half-width switches with the source dump on ck3 and the sink dump split,
gave -10.9 and +2.5 ps and is not committed. Not fixed.

The pump's charge per ps from a transient
-----------------------------------------

The third model-agreement attempt timed pfd into cp into the vctrl capacitor
with real edges at the lock point. It gave 0.78 to 0.93 of the DC current, so a
model scaled by it lengthens its time constant (22.3 against 19.0 cycles at
slow, against the run's 12.2) and moves away from every run. The vctrl
capacitance with the line running matched the AC figure within 1%. The model
keeps the DC current. A separate deck with an ideal 10 uA pump current gave 1.4
to 1.5 times DC for each ps, which fits the loop's 1.33 but not the real-bias
transient, so the cause is still open.

No operating point at slow and cold
-----------------------------------

At ss, -40 C and 1.14 V the core found no operating point. Shunts of 1 TOhm and
10 GOhm on every node moved only the nodes between off devices: stack nodes of
kit cells, pfd, cp, div8 and dpump's cascode sources. Their leakage falls below
what the solver pivots on, so the cause is numerical. A core operating-point
deck with option rshunt=1e12 (at most 1.2 pA a node) converges at both
crossings in all five enable states (branch dpump). The loop deck does not
carry the option yet.

The squarer's halves do not stay equal over frequency
-----------------------------------------------------

A squarer between tap 4 and stage 5 (P 1.0/N 2.4 um, then P 2.4/N 1.2 um)
brought D2 - D1 from +53.5 to +3.1 ps at 600 MHz and from +136 to +39 ps at
300 MHz (typ, hand deck near lock). About 25 ps stays between the two lock
points: the squarer costs about 80 ps, stage 5 gains about 40 ps from its sharp
edge, and tap 4 is heavier than tap 8 by an amount that falls from 36 to 55 ps in
bands 1 and 2 to about 20 ps in bands 5 to 7. Six sizings and a 10 fF dummy on
tap 8 moved the two figures together (from +3/+39 to -67/+16 ps) but never
flattened them. With the squarer, htd dropped every other set pulse at 300 MHz
fast with vc1 at vmid, so it is on a branch and not merged.

The trimmed cell's rest point moves between lock points
-------------------------------------------------------

Found with the main loop closed for each vc1 (tcell bench on branch line, typ),
the rest point was 115.7 ps at 600 MHz and 43.8 ps at 300 MHz. A cell at 7 um
centred the 600 MHz point but made the line bench's band plan slower, and
line_margin fell to 8.03% at slow, so the cell stayed at 14 um.

The pump's up pair let go of dump too early
-------------------------------------------

Once upb came from an inverter after up, the up pair opened its dump switch one
inverter before the vctrl switch closed. The current piled up on the up source
and reached vctrl as extra up charge each cycle, a detector offset of -24 to
-33 ps in the worst case. The dump switch now follows upb through its own
inverter, as on the down side, and the worst offset is -8.7 to -14.9 ps (pfd
bench, schematic, commit 69b1b77, branch phase). It is not merged: in the 600 MHz loop
run at fast it moved the duty at rest from 48.42% to 47.94%, over the
specification's 2%, with the trimmed cell at its floor (loop bench, commit 52fc084). Tried
again with the squarer in the line (branch cp2 on 7ac19e3's circuits), it met
every 600 MHz row at slow (phase error 10.4 ps, model_err 17.4%) and the pfd
bench's worst offset was -14.9 ps, but the 300 MHz decay at slow slowed to 31.7
cycles a time constant, so the duty there was still unread 91.8 cycles after
pwcl_en. The change stays out of the product for now. Driving it later (two inverters after up, or up gated by the
inverted upb) moved the zero to +15 ps and past +30 ps. What remains, at band 5
and high vctrl, is a fixed charge that swings with vctrl.

The reference path was heavier than the feedback path
-----------------------------------------------------

rxo drives about 107 fF on a rising edge (start_ctl's open gate with the line
input behind it, the dummy multiplexer, its route and div8), and only fbm had a
route after its multiplexer. rxo to ref_g ran 12 to 20 ps behind clk_corr to
fb_g. rx's output pair grew by a third, and each multiplexer now sits beside its
driver with an equal 8 fF route to start_ctl on refm and fbm. The paths bench
reads +2.9, +2.5 and +0.2 ps (typ, slow, fast, commit dd9911a). A first
placement with both multiplexers beside start_ctl put the route on gmux's
inputs (clk_corr 15 fF, fb_rep 17 fF); it matched the paths within 1.5 ps but
slowed the replica's set path, and line_margin fell to 9.92% at slow. With
either placement the 600 MHz loop run at slow then lost one feedback edge in
gmux at the hand-off: sel_corr rose in fbm's high phase, as before, but fbm
stayed low for a cycle and a half, the lock miss delayed the output enable to
cycle 74 and pwcl_en did not rise in the run with the logic. Runs at slow with
and without the pump change below failed alike, and one without both passed, so
the larger receiver moved the hand-off into a hazard of gmux, described next.

gmux's two enables could disagree
---------------------------------

Each enable came from its own flip-flop, and the flip-flops took sel through
different gates, one of them after sel's inverter. When sel moved within that
gate's delay of the inputs' common falling edge, the flip-flop for the old input
let go while the one for the new input still held its old value, so both
enables were off for a whole cycle. The gmux bench now moves sel in 10 ps steps
across 300 ps of that edge, with the inputs 40 ps apart as at the hand-off. With
two flip-flops the longest output period read 202.6% of T over 75 ps of sel's
phase at slow. Both enables now come from one flip-flop's Q and Q_N, and the
second stays as a load copy, so each input still sees the same gates. The sweep
reads 102.2% at typ, slow and fast, and the slow 600 MHz loop run hands off at
cycle 42 with no edge lost and the larger receiver in place (commit 52fc084).
The phase error at slow fell from 41.5 to 26.6 ps at 600 MHz and from 50.1 to
32.6 ps at 300 MHz (loop bench without the pump change above).

The duty pump's corner spread came from its dump phases
-------------------------------------------------------

With ideal, zero-skew switch drive the rest point was +9 to +19 ps at every
corner, so the 47 ps spread between fast and slow came from the dump phases,
each one inverter off ck2. A cross-coupled complement with half-width steering
switches brings the rest to +5.8, -2.3 and +9.9 ps (600 MHz, schematic). Static
mismatch rose to 3.5% at slow because the reference legs' replica switches are
still full width. Stiffer bias nodes, dumping into vmid, narrower cascodes and
dummy switches did not reduce the spread. In the loop at fast (600 MHz), the
pump then asked the trimmed cell for 28.6 ps less than its floor, and the duty
at rest fell from 48.95% to 47.93%, over the specification's 2%: the old pump's
own offset had been hiding that the duty point lies below the cell's range. The
rework stays on its branch until the line's halves are equal.

The first set pulse was lost at a 66 ps step
--------------------------------------------

At 300 MHz fast the set pulse on p8r is 69 ps wide, and at a 66 ps step htd
dropped the first one after preset, so the detector slipped a cycle. A 20 ps
step kept it with and without the node shunts, so the cause is numerical. The
runs with the logic now step at up to 33 ps; the held runs keep 66 ps at 300 MHz.

Holding vctrl through preset moved the decay
--------------------------------------------

The pump's preset clamp pulls vctrl about 52 mV toward vpreset before preset
falls, which is why the 300 MHz fast run starts 355 ps off rather than 100 ps.
A hold on vctrl through preset moved the decay the model is compared on
(model_err_pct 20.6% against 6.2% at typ) and was taken out.

The first set pulse after preset is weak at slow and cold
---------------------------------------------------------

At slow_cold the 600 MHz run's first acquisition failed. In a hand deck at a
10 ps step, pgen's pmos stack node sits at 0.20 V before the first pulse after
preset (its operating-point level) against 0.57 V before later ones, so the
first p8 peaks at 0.98 V instead of 1.06 V and htd's output hangs between 0.6
and 0.8 V for about 250 ps. The first feedback edge reaches the detector 209 ps
later than the ones after it, 71 ps after the first gated reference edge
although the run starts 100 ps fast, and early was flagged only through a race
in start_ctl's early flip-flop. At the loop bench's 33 ps step that set pulse is
lost, early is not flagged and the logic retries at cycle 25. The retry
presets to vpreset and locks (hand-off at cycle 97, pwcl_en at 129). The run
with the logic now stops six cycles after pwcl_en, up to 400 cycles, so the
retry is recorded. Not checked: the band search decides on the same first
edge, so at slow and cold it may keep a band one step fast.

The phase error lost its last pair at slow and cold
---------------------------------------------------

The receiver takes about 0.26 ns at slow_cold, longer than the 0.15 T at which
each run stops, so the fine cycles' last clk_corr edge came before the stop and
its rxo edge after it, and the phase error failed on an unpaired edge. That
edge is now left out.

The paths deck had lost fb_rep's load
-------------------------------------

benches/paths.py copied the core's wire loads and had lost fb_rep's 12 fF. It
now reads every Rw and Cw of spice/dll_core.sp and spice/pwcl.sp, which moved
the set path from 142 to 154 ps at slow and line_margin from 10.99% to 10.13%.

The pulse generator could not re-arm in a short low phase
---------------------------------------------------------

At 600 MHz slow the line stretches its pulse (line_g 61% high, tap 8 66%), so
the trimmed cell's output was low for only 276 ps. pgen's delay chain could not
re-arm in that gap, the set pulse was a 0.4 V runt, htd's xb was pulled only to
0.65 V and clk_corr stopped rising. The chain's falling-input side is now wider
(1.2, 1.5 and 1.2 um) and its pulse side was widened to match. The pgen bench
gained a 250 ps low-gap case, where the old generator gives a 0.31 V runt and
fails and the new one gives 1.21 V and 191 ps (commit 16a297e). The line still
carries about 0.64 T at slow, and the set pulse now reaches 187 to 225 ps there.

An n-heavy squarer stretched the line's high phase
--------------------------------------------------

The first squarer inverter (P 1.0/N 2.4 um) tripped early on tap 4's rise and
late on its fall. At 300 MHz fast with a 60% input the line's low phase died
before the loop delay reached a period, and the duty at vmid was 52.5%. The
first inverter is now balanced (P 1.6/N 1.6 um) and the line locks there with
49.7% at vmid (hand deck, extracted line).

htd's hold-off replica did not follow the drawn line
----------------------------------------------------

The replica's nodes carried 3.8 fF against 8 to 9 fF on the extracted line, its
half stage was worth 0.65 of a stage and its k inverter took 118 to 135 ps on a
slow ramp. The hold-off after clk_corr falls ran 0.33 T at 600 MHz slow and 0.46
to 0.49 T at 300 MHz fast, where it ate the set pulse arriving 0.45 T after the
fall. The replica nodes now carry 8.6 fF, the third stage has an unloaded copy
in parallel and the k inverter is p-heavy. Hand decks at lock give 0.35 T at
600 MHz slow and 0.41 T at 300 MHz fast, with every set pulse taken. A weak k
pull-down moved the duty to 52.9%, and doubling two stages with a 15 fF route
left the hold-off at 0.38 T, under 0.4 T, so neither was kept.

The pump-capacitor fault stopped being caught
---------------------------------------------

The planted fault that draws C1 at half its area was written when C1 set the main
loop's capacitance, so it doubled the gain a and gain_high caught it. htd's two
hold-off replicas now hang their starving gates on vctrl too, and the model
bench measures 0.73 pF there at fast, of which C1 is about 0.3 pF. Halving C1
raised gain_max at fast only from 0.193 to 0.238, under the row's 0.24 (.ci/run
of efc892c), so the fault went uncaught and the sign-off failed. The loop with
that fault stays inside the row, so nothing in the design is wrong. The case
stays in as a listed miss in ``signoff/pending``, and its description now says
what it does.

The set pulse's full height moved path_match
--------------------------------------------

The faster-re-arming pulse generator gives htd a full-height set pulse (1.15 V
peak and a 40 ps rise at slow, against 1.05 V and 54 ps), so clk_corr rose in
87 ps instead of 113 ps. clk_corr to gmux's output fell from 182.9 to 170.0 ps
while rxo to the dummy multiplexer's output stayed at 184 ps, and path_match
read +15.1 ps at slow. The paths bench timed whole paths only, so the cause was
found with a hand deck. rx's output and input pairs are now 1.5 times wider and
rxo rises in 82 ps, and the paths bench reads -0.69, +0.07 and +0.61 ps at slow,
typ and fast (branch pathm, 54e1d7e, schematic). It now prints each piece and
both edges. The mismatch had hidden part of the detector's offset, so the phase
error at slow rose from 21.3 to 34.7 ps at 600 MHz and from 17.3 to 32.8 ps at
300 MHz (loop bench at slow on that branch).

The logic's clock tree root drove 16 sinks
------------------------------------------

With CTS_BUF_DISTANCE at 100 the flow's clock tree left its root buffer with 16
sinks, over the kit's fanout limit of 8, and the final report listed one fanout
violation. At 50 the report has no slew, capacitance or fanout violation
(branch flow). OpenROAD crashed in its own fanout count when the flow bench
asked for it in a session of its own, so the counts are read from the flow's
final report instead.

The first missing-edge detector gated a running reference
---------------------------------------------------------

The first medet refilled its timing node through a 4 um PMOS for five gate
delays, which gave back only 0.06 to 0.15 V an edge, so live rose about 7 ns
after arm with the 300 MHz reference running (false_gates 4 at typ, schematic).
A longer pulse from delay gates, an 8 um PMOS and a 1/8 mirror into half the
capacitance fixed it. With a fixed load of three units the time-out then spread
from 1.76 T (300 MHz fast) to 2.80 T (600 MHz slow, band 0), and a fixed load of
0.8 unit brought it to 1.81 to 2.05 T (branch medet).

The early flag reads a slightly late feedback as early
------------------------------------------------------
start_ctl's early flip-flop (x10, clocked by fb_g) takes early or ref_seen_n,
and ref_seen_n falls only once the reference flip-flop (x8) and the or gate
(x9) have switched after ref_g rises. A feedback edge that follows the
reference edge inside that delay still sets early, so the band search can keep
a band whose loop delay at vsearch is a little longer than T, and the loop can
then lock with vctrl above vsearch. Cause: the datasheet and the logic and
blocks documents gave the ideal rule, which the model's search and the loop
bench also use, the README took the loop bench's band for the one that the
search keeps, and no bench times the flag against the order of the two edges.
Fix: the documents now give the window. The circuit is unchanged, and the
window's width has not been measured by any bench of the project.
