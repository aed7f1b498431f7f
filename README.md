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
              +-> start_ctl -> dstage x8 (band b[2:0])                                               |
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
ends SIGNOFF OPEN, with every unmet or unbuilt row in `signoff/pending`.

All figures are from the schematic with estimated wire loads (no layout is
drawn yet). Line, model and loop figures come from CI's run of commit 49aea1d
(`.ci/run` on a clean clone); its loop figures equal those of the `signoff sim`
runs of commit d22bc4a, which the pending list names. The detector bench's
figures come from `signoff sim` runs of the same circuits: slow from d22bc4a,
typ with the bench's longer lock search of commit 306ca8e, and fast from
306ca8e, whose tap-4 inverter in start_ctl was at the minimum size (0c203d2
put it back); CI's run gave 134.1, 180.6 and 77.2 ps for q.

| Row (limit of the specification) | Source | typ | slow | fast | Met |
|---|---|---|---|---|---|
| band_fmax, highest locked frequency (600 MHz or more) | line bench | 921 MHz | 647 MHz | 1272 MHz | yes |
| band_fmin, lowest locked frequency (300 MHz or less) | line bench | 125 MHz | 79 MHz | 198 MHz | yes |
| band_overlap (10% or more) | line bench | 55.1% | 47.0% | 60.0% | yes |
| lock_time, cold start with the search (512 cycles or less) | model | 248 | 288 | 248 | yes |
| bandwidth over fref (0.05 or less) | model | 0.025 | 0.024 | 0.027 | yes |
| duty_model, 60% input (2% or less) | model | 0.24% | 1.04% | 0.34% | yes |
| lock_typ, lock_corners (locked) | loop, runs in lock | 0 | 0 | 0 | no |
| duty (2% or less) | loop, transistors in lock | 2.88% | 2.33% | 0.09% | no |
| phase_error (50 ps or less) | loop, transistors in lock | 126.1 ps | 96.0 ps | 91.0 ps | no |
| jitter, peak to peak (20 ps or less) | loop, transistors in lock | 6.8 ps | 13.6 ps | 2.7 ps | yes |
| min_pulse at the hand-off (40% or more) | loop, settling run | 47.4% | 45.8% | 48.1% | yes |
| power at typ (8 mW or less) | loop, transistors in lock | 3.14 mW | | | yes |
| model_agreement on the period step (20% or less) | loop, settling run | 16.6% | 11.4% | 16.2% | yes |
| logic_bench, failed checks (0) | logic bench, Icarus | 0 | | | yes |
| logic_reset, unknown outputs after reset (0) | logic bench, Icarus | 0 | | | yes |

The settling run locks, hands off without losing a feedback edge and holds
lock_det through the hand-off and the period step at every corner; it holds
-13.2 ps (typ), -24.6 ps (slow) and -13.1 ps (fast) at the detector before the
step. The ten transistor cycles that follow start from the line's own state
and lose no edge, but the restart instant falls on clk_corr's fall, inside the
detector's hold-off, so the first set is missed, the pump runs up for one
period and the feedback then comes 93 to 147 ps early and recovers at about
5 ps a cycle. The duty, phase error and lock figures above describe that
recovery, not a settled loop. A hand run at typ that stops the settling run
0.15 T after a reference edge instead, with clk_corr set and no reset under
way, starts cleanly (dev script outside the project, same benches and
circuits): phase error 46.1 ps, duty error 0.58%, jitter 3.4 ps, lock_det held
and tail_locked 1; its correction run still starts 61 ps early, since the
transistor line restarts about 40 ps faster than the fitted one. The bench
does not do this yet.

Budgets of the plan held as rows of the project's own configuration:

| Row (budget of the plan) | Source | typ | slow | fast | Met |
|---|---|---|---|---|---|
| reset_path, q (180 ps or less at slow) | htd bench, schematic | 134.1 ps | 180.6 ps | 77.4 ps | no |
| line_gate, g (40 ps or less at slow) | htd bench, schematic | 20.2 ps | 28.7 ps | 14.9 ps | yes |
| holdoff_phase, narrowest clk_corr phase (40% or more) | htd bench, schematic | 46.1% | 49.3% | 42.5% | yes |
| trim_move, trimmed cell's move to its duty point (40 ps or less) | tcell bench, schematic | 20.3 ps | 21.3 ps | 24.6 ps | yes |
| lock_hold, lock_det through 30 and 50 ps steps (1) | lockdet bench, schematic | 1 | 1 | 1 | yes |
| detector_reset, pfd reset pulse (80 to 150 ps) | pfd bench, schematic | 108.0 ps | 149.1 ps | 80.5 ps | yes |
| duty_pump_match, dpump mismatch (4% or less) | dpump bench, schematic | 0.95% | 1.03% | 1.03% | yes |
| line_margin, band_fmax over 600 MHz (10% or more at slow) | line bench, schematic (signoff sim of 701a827) | | 7.76% | | no |
| handoff_step (30 ps or less) | loop, settling run | 13.4 ps | 34.0 ps | 15.3 ps | no |

The line bench also gives the loop gain a = Icp Kdl / C at every lock point
that the band search picks (CI's run of 49aea1d): 0.057 to 0.169 at typ, 0.053
to 0.155 at slow and 0.054 to 0.177 at fast, inside the plan's 0.02 to 0.25. The duty point g + 2q - p
of the detector bench is 107.6 ps at typ, 138.6 ps at slow and 26.3 ps at fast
(signoff sim of 306ca8e).

![Line tuning, typical corner](doc/line_tuning.png)

Run times of the `signoff sim` runs of d22bc4a, three corners at once on eight
cores beside two other benches: the block record, which the line, model and
loop benches share, 22 to 29 minutes a corner with the line swept two bands at
a time; the settling run 21 to 29 minutes for 260 cycles; the ten timed cycles
46 to 64 seconds; each ten-cycle run on transistors 5.5 to 6.5 minutes, after
the line's own run of about 20 seconds.

The line and model benches now measure their own blocks in their own run
folders (commit 701a827). One set of block measurements at slow took 19.9
CPU-minutes in the line bench (`signoff sim`, two decks at a time): 16.0 for
the eight band decks (82 to 154 seconds each), 3.5 for the trimmed cell's lock,
curve and path decks, and half a minute for the pump's DC sweeps and the
capacitances. The model bench adds one and a half minutes for the duty pump. This is
four times over the plan's 5 CPU-minutes. About half of each band deck's time
is start_ctl, but a hand run of band 0 at slow with a kit buffer in its place
read 19 to 41 ps short, since its line pulse clear at tap 4 shapes the next
edge, so it stays in the decks. The band decks agree with the previous ones
within 6 ps (bands 0 to 3 at slow).

## Commands

```
make loop     # the loop bench at the typical corner: the transistor loop from a preset error
make check    # the measurement tests and signoff run on every configuration
```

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
XSPICE d_cosim, Icarus Verilog 13, xschem, the IHP SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with NumPy, SciPy, Matplotlib, pytest and
cocotb.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | `vcdl`, `pwcl` and `dll_core`, which connect the leaves and add wire loads |
| `benches/` | the line and model bench (`blocks.py`), the detector, trimmed-cell and loop benches, the ngspice runner (`runner.py`), the measurement code, leaf benches in `leaf/`, the d_cosim wrapper in `cosim/`, the behavioural loop in `behavioural/` |
| `model/` | phase-domain model and its corner table |
| `rtl/`, `tb/` | SystemVerilog logic and its cocotb bench |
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
samples and opens the output and the duty loop once a sample taken after the
hand-off is clean. Four samples with a miss drop lock. Bands switch a binary cap_cmim load on every stage and
on the replicas in htd and the lock detector, and scale the pump current, so
the hold-off, the lock window and the loop gain track the stage delay.

The loop bench is one run of the whole transistor loop with the logic in
d_cosim, 600 MHz and a 30% reference, started from preset codes and voltages
with a phase error. The bench first measures the blocks it needs in its own
run folder, picks the band with the model's search at vsearch, and sets vctrl
where its own line measurement puts the replica path 100 ps fast of one
period, with vc1 at the trimmed cell's duty point. The d_cosim wrapper
(`benches/cosim/dll_logic_cosim.sv`) holds the logic in acquisition with that
band written, and a boot input holds preset through the operating point and
for 0.15 ns after it, which clears start_ctl and the detectors but is far too
short for the pump's clamp to pull vctrl to vpreset. The registers take over
at the first falling clk_div edge, so the next rising edge is the first after
release, as in the real sequence. Note that dpump presets vc1 to vmid while
pwcl_en is low, so the acquisition runs at vmid whatever vc1 the run starts
from, and the duty loop moves vc1 only once the output opens.

The run goes on for 170 reference cycles at up to 33 ps a step: the first
detector event is a feedback edge, the preset error decays, the logic counts
its clean samples, hands off to clk_corr and opens the output, and both loops
settle. It stops 0.15 T after a reference edge, where clk_corr has been set
and no reset is under way, and echoes every node's voltage. Ten cycles at an
8 ps step then continue from that state, with the logic's outputs held at
their levels and the reference source starting high, as it was. The duty,
phase error, jitter and power figures come from these ten cycles;
`loop.continuation_jump_ps` shows that their first edges carry on the run's
phase error. `loop.locked` needs the logic to have handed off and opened the
output with no miss after, no miss and no edge off by T/16 in the ten cycles,
the preset error removed with the right sign (the feedback starts early and
vctrl falls) and the feedback delay that the bench measured, at the final vctrl and vc1,
within 10% of one period (`loop.delay_periods`), so the loop holds one period
and not two. The reference stop will end the run once the missing-edge
detector exists.

`loop.model_err_pct` compares the phase-domain model with the run on the decay
of the preset error, from the fourth comparison up to the hand-off (the line's
first pulse after preset is slow, see `doc/failures.rst`). The model starts
from the run's first error less the run's static offset, with the parameters
that the bench measured. Each decay's time constant is fitted to its
cycle-to-cycle steps, so the run's static offset drops out. The figure is the
larger of the difference of the two time constants over the model's and the
RMS difference of the two decays, once the run's mean offset from the model is
taken out, over the model's first error. A loop gain off by a factor of 2
either way moves the time constant by 50 to 100% and fails it
(`tests/test_measure.py`). Acquisition from vpreset, the band search and the
duty loop from vmid are the model's and the logic bench's.

Wire loads before layout are capacitors named `Cw*`, 0.2 fF per um of expected
route plus 1 fF a fanout.
