# DLL with pulse-width control, IHP SG13G2

A delay-locked loop for the clock and strobe path of a DDR PHY, in IHP SG13G2
1.2 V CMOS. It takes a 300 to 600 MHz reference of 30 to 60% duty cycle and
returns a clock whose rising edge is aligned to the reference and whose duty
cycle is corrected to 50%. An eight-stage current-starved line locks to one
reference period. The corrected clock rises on a pulse from tap 8 and falls on a
pulse from tap 4, so only rising reference edges matter. A trimmed cell sits
between tap 8 and its pulse generator, outside the line, and a second, slower
loop sets its delay until the output duty is 50%. Once lock is flagged, a
glitch-free multiplexer moves the detector's feedback from a replica of the
corrected clock's rising path to the corrected clock itself. A small
SystemVerilog block on the reference divided by 8 runs the start-up, the band
search, lock and loss of lock, the hand-off and a register block.

```
ref_in -> rx -+-> gmux (matched) -> start_ctl ------------------> pfd ref
              |                                    pfd fb <----- start_ctl (matched gate) <- gmux <-+
              |                    pfd -> cp -> vctrl (cap_cmim) -> every stage                     |
              +-> start_ctl -> dstage x4 -> squarer -> dstage x4 (band b[2:0])                       |
                   ^ cleared by tap 4 | tap 4   | tap 8                                              |
                                 pgen          tcell (vc1) -> pgen -> htd -> clk_corr --------- in 1 |
                                  +--------------------------------> ^                               |
                                                tap 8 -> tcell copy -> pgen -> htd replica ---- in 0-+
              clk_corr -> outgate -> obuf -> clk_out (200 fF) -> dpump -> vc1
rx -> div8 (TSPC) -> clk_div -> dll_logic (band, preset, cp_en, sel_corr, out_en, pwcl_en, miss_clr)
ref_g, fb_g -> lockdet (window T/8, sticky miss flag) -> lock_miss -> dll_logic
```

In lock the feedback delay is g + 8d + d_t + p = T and the output is at 50%
when g + 4d + q = T/2, where d is a line stage, g the line gate, q the reset
path from tap 4, p the set path after the trimmed cell and d_t the trimmed
cell. Together they give d_t = g + 2q - p, a sum of gate delays that is the
same at every frequency and band, so the trimmed cell only makes up the
difference between the set and reset paths.

The line carries one pulse of about T/2 for each reference edge, whatever the
input duty: start_ctl passes the reference's rising edge and clears the line's
input when tap 4 rises. A starved line shrinks a pulse much shorter than that,
and the 30% reference at 600 MHz (about 2.4 d) died in the line before tap 8
(doc/failures.rst).

## Results

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. This revision
ends SIGNOFF OPEN for the whole loop (`signoff/dll.toml`), with every unmet or
unbuilt row in `signoff/pending`, and SIGNOFF PASS for the drawn line
alone (`signoff/vcdl.toml`).

Every figure below comes from `.ci/run` on a clean clone of commit 21e8098
(shared/ beside it, an empty HOME, nothing else running), whose figures are
those of the run of 43af768 with the flow's and the missing-edge detector's
rows added. The line is simulated
from the extraction of its layout (capacitance only) in every bench that uses
it; the other blocks are schematics, with estimated wire loads on the routes
between them. Model figures are the phase-domain model's, at the parameters
that its own bench measured at that corner. Loop figures come from the
transistor runs of the loop bench: the duty at rest, and the phase error, jitter
and power from the ten fine cycles. The loop runs start in the band of the
model's search rule (the slowest band whose loop delay at vsearch is below T),
and from a cold start the shipped search can keep the next slower band, for
which these loop figures were not measured.

| Row (limit of the specification) | Source | typ | slow | fast | Met |
|---|---|---|---|---|---|
| band_fmax, highest locked frequency (600 MHz or more) | line bench, extracted line | 958.9 MHz | 663.7 MHz | 1339.1 MHz | yes |
| band_fmin, lowest locked frequency (300 MHz or less) | line bench, extracted line | 144.0 MHz | 94.0 MHz | 226.9 MHz | yes |
| band_overlap (10% or more) | line bench, extracted line | 80.7% | 77.0% | 83.4% | yes |
| lock_time, cold start with the search (512 cycles or less) | model | 216 | 248 | 216 | yes |
| bandwidth over fref, both loops together (0.05 or less) | model | 0.0157 | 0.0185 | 0.0371 | yes |
| duty_model, 60% input at 300 and 600 MHz (2% or less) | model, each lock point's own measurements | 0.05% | 0.57% | 0.51% | yes |
| lock_typ, lock_corners (locked) | loop run, 600 MHz | 1 | 1 | 1 | yes |
| duty at rest (2% or less) | loop run, 600 MHz | 0.48% | 0.55% | 0.88% | yes |
| phase_error, clk_corr against rxo (50 ps or less) | loop run, 600 MHz | 20.2 ps | 34.7 ps | 15.1 ps | yes |
| phase error at the detector, for reference | loop run, 600 MHz | 20.3 ps | 34.2 ps | 15.7 ps | |
| jitter, peak to peak at the buffer (20 ps or less) | loop run, 600 MHz | 2.0 ps | 1.0 ps | 1.3 ps | yes |
| min_pulse at the hand-off and on the output (40% or more) | loop run, 600 MHz | 49.0% | 48.9% | 49.1% | yes |
| power at typ (8 mW or less) | loop run, 600 MHz | 3.54 mW | | | yes |
| model_agreement on the preset error's decay (20% or less) | loop run and model | 21.4% | 8.1% | 26.4% | no (typ, fast) |
| no_false_gate, missing-edge flags with the reference running at 300 MHz (0) | missing bench, schematic | 0 | 0 | 0 | yes |
| logic_bench, failed checks (0) | logic bench, Icarus | 0 | | | yes |
| logic_reset, unknown outputs after reset (0) | logic bench, Icarus | 0 | | | yes |
| slack_slow, slack_fast, worst setup or hold slack of the routed logic, 5% derate (0 ns or more) | flow bench, OpenROAD | 0.272 ns at slow, 0.115 ns at fast (both hold) | | | yes |
| routed, routing and design-rule violations of the routed logic (0) | flow bench, OpenROAD and the kit's KLayout deck | 0 | | | yes |
| total_power_mw, the loop's power and the logic's (8 mW or less, goal) | loop run and flow bench | 4.19 mW (3.54 + 0.65) | | | yes |

The 300 MHz run with a 60% reference, rows of the project's own configuration
with the specification's limits, runs outside CI (`make loop-300` on 43af768,
extracted line, `doc/loop_300.rst`); the four rows stand in `signoff/pending`
with these figures:

| Row | typ | slow | fast | Met |
|---|---|---|---|---|
| lock_300 | 1 | 1 | 1 | yes |
| duty_300, duty at rest (2% or less) | 0.22% | 0.04% | 0.42% | yes |
| phase_error_300, clk_corr against rxo (50 ps or less) | 20.5 ps | 32.8 ps | 7.0 ps | yes |
| min_pulse_300 (40% or more) | 49.0% | 48.8% | 49.2% | yes |

With the squarer between tap 4 and stage 5 the trimmed cell reaches the delay
that the duty point asks for at every corner and both lock points. Both loop
runs hand off at reference cycle 42, open the output at cycle 66 and set
pwcl_en at cycle 74 at every corner, on the first attempt. The preset error
decays with a time constant of 29.2 cycles at typ against the model's 24.0, 20.5
against 22.4 at slow and 30.7 against 24.3 at fast, where the error falls
quickly and then creeps, so model_agreement is missed at typ and fast
(`signoff/pending`). The paths match again since the receiver was widened, and
the phase error between rxo and clk_corr is now the detector's own offset,
which the path mismatch had partly hidden (34.7 ps at slow against 21.3 ps
before). At the crossings (`make crossings-loop`, outside CI, runs of 110232a,
before the receiver was widened) the loop locks at both frequencies with the
duty at rest 49.55 and 49.81% at slow and cold and 49.67 and 49.06% at fast and
hot at low supply (`doc/crossings_loop.rst`).

![Loop run at the typical corner, 600 MHz (.ci/run of 43af768, extracted line): vctrl, vc1 and the detector's phase error, with the hand-off, the output enable and the fine cycles marked; the inset is the decay against the model](doc/loop_lock.png)

Budgets of the plan held as rows of the project's own configuration (same CI, schematic leaves, extracted line):

| Row (budget of the plan) | Source | typ | slow | fast | Met |
|---|---|---|---|---|---|
| reset_path, q (180 ps or less at slow) | htd bench | | 167.0 ps | | yes |
| line_gate, g (40 ps or less at slow) | htd bench | | 23.0 ps | | yes |
| holdoff_phase, narrowest clk_corr phase (40% or more) | htd bench | 42.1% | 46.1% | 42.9% | yes |
| trim_move, trimmed cell's move to its duty point (40 ps or less) | tcell bench | 33.5 ps | 24.3 ps | 34.0 ps | yes |
| lock_hold, lock_release, lock_offset, lock_kept (1, 1, 2, 1) | lockdet bench | 1, 1, 2, 1 | 1, 1, 2, 1 | 1, 1, 2, 1 | yes |
| lock_edges, slowest edge at a flip-flop pin (60 ps or less) | lockdet bench | 23.9 ps | 30.9 ps | 18.6 ps | yes |
| detector_reset, pfd reset pulse (80 to 150 ps) | pfd bench | 108.1 ps | 149.3 ps | 80.6 ps | yes |
| duty_pump_match, dpump mismatch (4% or less) | dpump bench | 0.95% | 1.03% | 1.03% | yes |
| gain_high, gain_low, main loop gain a at the lock points (0.02 to 0.24) | model bench | 0.039 to 0.085 | 0.044 to 0.102 | 0.043 to 0.194 | yes |
| handoff_step, feedback step at the hand-off (30 ps or less) | loop run, 600 MHz | 1.5 ps | 3.2 ps | -0.5 ps | yes |
| line_margin, band_fmax over 600 MHz (10% or more at slow) | line bench, extracted line | | 10.6% | | yes |
| handoff_edge, longest gmux output period with sel swept across the edge (150% or less) | handoff bench | 102.2% | 102.2% | 102.2% | yes |
| path_match, rxo to ref_g less clk_corr to fb_g (10 ps or less) | paths bench | 0.1 ps | -0.7 ps | 0.6 ps | yes |
| timeout_300, timeout_600, medet's time-out in periods (1.4 to 3.0 T) | missing bench, schematic | 1.93, 1.96 | 2.05, 2.09 | 1.81, 1.88 | yes |

The model bench also gives the duty loop's gain b at the 600 MHz lock point
(0.031, 0.0098 and 0.030 at typ, slow and fast, against the plan's 0.035 to
0.04) and the cycles from a cold start to ready (312, 344 and 312). The drawn
line takes 1447.4 um2 and carries 326.4 fF of extracted wiring (`signoff run
signoff/vcdl.toml`); at the crossings slow and cold and fast and hot at low
supply, the line bench on the extracted line gives 664.1 and 1030 MHz at the
top and 92.8 and 204.2 MHz at the bottom (`doc/crossings_drawn.rst`, runs of
commit 4915635's tree).

![Line tuning, typical corner](doc/line_tuning.png)

Run times, eight cores, nothing else running: `make check` took 26 minutes 19
seconds of wall time and 138.2 CPU-minutes in the `.ci/run` of 43af768, within
the 45 minutes and 160 CPU-minutes that CI may use. With the flow and the
missing bench added, the runs of 21e8098 took 35 minutes 31 seconds and 182.7
CPU-minutes, and 37 minutes 28 seconds and 189.3 CPU-minutes in a second run. The same loop decks took 18 to 25% more CPU time
in those runs than in the run of 43af768, so most of the rise is the machine's
and not the new benches' (about 9 CPU-minutes), but CI is over its CPU budget
and this stands in `signoff/pending`. The 300 MHz loop run is outside CI
(above), and the hand-off sweep and dpump's static mismatch have benches of
their own, so that the planted faults rerun only those.

## Commands

```
make loop     # the loop bench at the typical corner: the transistor loop from a preset error
make check    # the measurement tests and signoff run on every configuration
```

`make loop-300` runs the loop bench's 300 MHz run at typ, slow and fast, outside
CI, and writes `doc/loop_300.rst`.

`make line`, `make logic`, `make leaf BENCH=pfd CORNER=slow` and `make plots` run
single benches. `make model-table` runs the model bench at typ, slow and fast and
writes `model/corners.json`, the parameters that the logic bench closes its
loops around. `make crossings` runs each block's bench at the crossings of the
ranges (slow and cold, fast and hot at low supply, passives against
transistors) and writes `doc/crossings.rst`; it is not part of CI. `.ci/run`
installs the Python packages (`requirements.txt`) and runs `make check`, then
prints `signoff/pending`.

The project needs these tools on the machine: `signoff` (the sign-off command;
only its last line `SIGNOFF PASS` is signed off), ngspice 45 with OSDI and
XSPICE d_cosim, Icarus Verilog 13, xschem, Magic, KLayout and netgen, the stock OpenROAD flow
under `FLOW_HOME` (Yosys with its built-in `read_slang`), the IHP SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with NumPy, SciPy, Matplotlib, pytest and
cocotb.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | `vcdl`, `pwcl` and `dll_core`, which connect the leaves and add wire loads on the routes between them |
| `layout/` | the Magic script that draws the line (`make layout`) and the script for its picture |
| `benches/` | the line and model bench (`blocks.py`), the detector, trimmed-cell and loop benches, the ngspice runner (`runner.py`), the measurement code, leaf benches in `leaf/`, the d_cosim wrapper in `cosim/`, the behavioural loop in `behavioural/` |
| `model/` | phase-domain model and its corner table |
| `rtl/`, `tb/` | SystemVerilog logic and its cocotb bench |
| `flow/` | the logic through the stock OpenROAD flow (`flow/run.sh`), its constraints and the reader of its reports |
| `signoff/` | `dll.toml`, `vcdl.toml`, the locked limits copies, `pending`, and the crossings configuration |
| `doc/` | block ports, logic, design review, design failures, datasheet, plots |
| `tests/` | tests of the measurement code and the model; planted faults in `faults/` |

## Design notes

The logic runs the start-up from rst_n. It flushes the line under preset,
searches the band from its MSB with vctrl clamped to vsearch and decides each
bit on the third clk_div edge after release, then presets to vpreset, the
fastest line setting, and releases. The start-control flip-flops open the line
one falling edge after release and the detector's reference input one cycle
later, so the first detector event is a feedback edge and the loop can only
move up from below one period. The logic counts lock itself from lockdet's
sticky miss flag, which it samples through two flops and clears once a clk_div
cycle. It discards the three samples after each release and each hand-off,
which still carry the state from before, hands off to clk_corr after two clean
samples and opens the output once a sample taken after the hand-off is clean.
The duty loop starts one clk_div cycle later, once the output is running. Four samples with a miss drop lock. Bands switch a binary cap_cmim load on every stage and
on the replicas in htd and the lock detector, and scale the pump current, so
the hold-off, the lock window and the loop gain track the stage delay.

The line, model and loop benches each measure the blocks they need in their
own run folder (`benches/blocks.py`), and no bench reads another's files: the
main pump's current by band over vctrl (one DC sweep each way), the
capacitance on vctrl and vc1, the duty pump's currents through the output
path, the line's delay at eight vctrl points in every band, and the trimmed
cell's delay over vc1 with the line gate, reset and set paths and the line's
two halves (line_g to tap 4 and tap 4 to tap 8) at the 600 MHz (30% input) and
300 MHz (60% input) lock points that the band search takes. A band deck holds only the line with
its two trimmed cells and pulse generators, driven by a kit buffer whose edge
at line_g (145 ps, 20 to 80%, at typ) stood for the receiver's through
start_ctl's gate (125 ps). Since rx was widened to match clk_corr's sharper
edge, the receiver's takes 85 ps there (paths deck at typ, branch pathm), so
stage 1 runs a little faster in the loop than in the table, and the stand-in
has not been timed again. start_ctl's loads on line_g and tap 4 and the
detectors' reset and set inputs stand as capacitors, each measured in a small
deck of its own, and the line gate g and the replica's set path, timed once in
the paths deck, are added to every point, so the table holds the feedback
delay from the receiver's output to the replica detector's. Each band deck
gives every point one edge to settle after its vctrl step, and the first two
points two (the starving nodes settle slowest at the low end of the window). The
detector bench finds its lock points with the same decks, in the band that
the loop's search would take.

The loop bench runs the whole transistor loop with the logic in d_cosim at
both ends of the input range, after one set of block measurements: 600 MHz with
a 30% reference for the specification's rows, and 300 MHz with a 60% reference
for rows of the project's own configuration (`lock_300`, `duty_300`,
`phase_error_300`, `min_pulse_300`, whose figures carry a `_300` suffix). The
configuration's `loop_runs` names the runs. CI runs the 600 MHz run alone, since
the 300 MHz run adds about 40 CPU-minutes over the three corners, and
`make loop-300` runs the other one at every corner with `-D loop_runs=300` and
writes `doc/loop_300.rst`; its four rows stand in `signoff/pending` with those
figures. With both runs named they go side by side, one ngspice each. The block
record is a reduced one: every band's delay at vsearch, which confirms the
search, and the whole curve of the band that the search takes, with the trimmed
cell and the paths at the lock point of each run named (600 MHz always). Each
run takes the model parameters of its own lock point.

Each run starts from preset codes and voltages with a phase error. The bench
picks the band with the model's search at vsearch and sets vctrl where its own
line measurement puts the replica path 100 ps fast of one period. The d_cosim
wrapper (`benches/cosim/dll_logic_cosim.sv`) holds the logic in acquisition
with that band written, and a boot input holds preset through the operating
point and for 0.15 ns after it, which clears start_ctl and the detectors but is
far too short for the pump's clamp to pull vctrl to vpreset. dpump clamps vc1 to
vmid until pwcl_en, so the acquisition runs at vmid and the duty loop starts
from there once the output is open.

A run has three parts. The logic runs at up to 33 ps a step until six
reference cycles after pwcl_en rises, and 400 cycles at most: the preset error
decays, the logic hands off to clk_corr near cycle 42, opens the output near
cycle 66 and sets pwcl_en near cycle 74, so the run stops near cycle 80 unless a
first acquisition fails and the logic retries. From every node's last state,
the run goes on with the logic's outputs held (110 cycles at 33 ps a step at
600 MHz, 80 cycles at 66 ps at 300 MHz), and then ten cycles at an 8 ps step,
from which the phase error, jitter and power are read. A run with no pwcl_en
by cycle 400 fails. The decks carry a 1 TOhm
shunt on every node (`option rshunt`), since stack nodes between off devices
hold only leakage and left the solver singular at slow and cold.

The duty loop's slow mode lasts longer than the run, so the duty is read at
rest. The bench measures what dpump still integrates: vc1's drift, as the
slope of its mean over each cycle, times vc1's capacitance, over dpump's
source and sink currents, gives the high time by which clk_out is still off
dpump's own rest point (`loop.dpump_err_pct`). Where that is under 0.1% of T
and vc1 is not heading for a rail, the fine cycles' duty stands. Elsewhere the
duty at rest is the fine cycles' duty less that error, read at least three
main-loop time constants after pwcl_en, and `loop.trim_reach` says whether the
trimmed cell can reach the delay it needs inside its window. The phase error is
clk_corr's rising edge against rxo's (`loop.phase_err_ps`), and the detector's
own offset (ref_g against fb_g) is printed beside it (`loop.phase_det_ps`).

`loop.locked` needs the logic to have handed off and opened the output with no
miss after, no miss and no edge off by T/16 in the held and fine cycles, the
preset error removed with the right sign (the feedback starts early and vctrl
falls) and the feedback delay that the bench measured, at the final vctrl and
vc1, within 10% of one period (`loop.delay_periods`), so the loop holds one
period and not two. The reference stop will end the run once the missing-edge
detector exists. `make crossings-loop` runs the same bench at the two crossings
of the specified range, outside CI, and writes `doc/crossings_loop.rst`.

`loop.model_err_pct` compares the phase-domain model with the run on the decay
of the preset error in the 600 MHz run, from the fourth comparison up to the hand-off. The logic
flags lock before the error has settled, so the level that the run decays to
is fitted with the decay itself (offset plus amplitude times a ratio to the
power of the cycle, `measure.decay_offset`). Where the decay before the
hand-off spans less than one time constant, as in a slow band at fast, the fit
can't tell the level from the amplitude, and the run's settled error less the
hand-off step stands in (`loop.decay_offset_fitted` is then 0). The model starts from the
run's first error less that offset, with the parameters that the bench
measured. The figure is the larger of the difference of the two fitted time
constants over the model's and the RMS difference of the two decays over the
model's first error. A loop gain off by a factor of 2 either way moves the
time constant by 50 to 100% and fails it (`tests/test_measure.py`).
Acquisition from vpreset, the band search and the duty loop from vmid are the
model's and the logic bench's.

The line is drawn (`layout/vcdl.tcl`, a Magic script that places the kit's
devices and wires them by hand), and every bench that uses the line simulates
its extraction, capacitance only: eight stages in a row at 15.5 um pitch with
their seven band capacitors in two rows above the transistors, and the two
trimmed cells at the end. The stage outputs carry 8.1 to 9.0 fF of extracted
wiring and plate parasitics against the 4 fF that the schematic had assumed,
and the line ran 23% slower at the top of band 0 at slow than its schematic,
so the starving pair and the inverter were widened (M3 and M7 to twice their
width, M1 and M2 by 1.33) and the line drawn again at the same pitch. Routes from the line to the circuits
around it are still estimates, capacitors named `Cw*` (0.2 fF per um of
expected route plus 1 fF a fanout) in `spice/dll_core.sp` and `spice/pwcl.sp`,
and the same values stand in the benches' own decks (`runner.LINE_ROUTES`).

Stage 1 takes line_g's sharp edge, while stage 5 took tap 4's slow ramp, so
the second half of the line ran up to 206 ps slower than the first and the
trimmed cell could not reach the duty at 300 MHz. A squarer (two inverters,
P 1.6/N 1.6 um and P 2.4/N 1.2 um) between tap 4 and stage 5 gives stage 5 a
sharp edge as well, and htd's hold-off replica copies it. At the hand-off gmux
takes both of its enables from one flip-flop, clocked while both inputs are
low, so the two enables can never disagree when sel_corr moves at that edge.

The odd stages rest high while the line rests low, so their band capacitors'
bottom plates would leak to ground and load the stage once on the first edge
after a release. Those stages (`dstagek`) carry a minimum pmos from each
bottom plate to the output, on while its band is off, and the line's first
pulse is as fast as the rest (`doc/failures.rst`).

The missing-edge detector (`medet`) refills a timing node on each rising
reference edge and drains it through a 1/8 copy of a stage's pull-down on
vctrl into a load that the band bits switch like a stage's, so its time-out
follows the line's speed and stays near 2T (1.81 to 2.09 T over the corners at
300 and 600 MHz, missing bench). Its live output rises when the node runs out
and drops on the first returning edge, and its sticky flag holds until the
logic's missing_clr or preset. It is built and benched as a leaf, but it is
not yet in `dll_core`, so the loop run does not stop the reference yet.

The logic goes through the stock OpenROAD flow of the ihp-sg13g2 platform
(`flow/run.sh`, about 2.5 minutes with two threads), with both the slow and
the fast corner repaired in one run and a 5% derate. The flow bench reads
slack at each corner, routing and design-rule violations and the logic's
power from the routed block (`doc/logic.rst`). The flow's own `make lvs`
fails as installed and is not run. The kit's global density and coverage
rules are left to the chip after fill, and their 12 markers on the block
alone are printed apart (`flow.density_markers`).
