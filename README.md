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
                                  | tap 4       | tap 8                                              |
                                 pgen          tcell (vc1) -> pgen -> htd -> clk_corr --------- in 1 |
                                  +--------------------------------> ^                               |
                                                tap 8 -> tcell copy -> pgen -> htd replica ---- in 0-+
              clk_corr -> outgate -> obuf -> clk_out (200 fF) -> dpump -> vc1
rx -> div8 (TSPC) -> clk_div -> dll_logic (band, preset, cp_en, sel_corr, out_en, pwcl_en)
```

In lock the feedback delay is g + 8d + d_t + p = T and the output is at 50%
when g + 4d + q = T/2, where d is a line stage, g the line gate, q the reset
path from tap 4, p the set path after the trimmed cell and d_t the trimmed
cell. Together they give d_t = g + 2q - p, a sum of gate delays that is the
same at every frequency and band, so the trimmed cell only makes up the
difference between the set and reset paths.

## Results

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. This first
revision ends SIGNOFF OPEN, with every unmet or unbuilt row in `signoff/pending`.

| Row (limit of the specification) | typ | slow | fast | Met |
|---|---|---|---|---|
| band_fmax, highest locked frequency (600 MHz or more) | 873 MHz | 615 MHz | 1191 MHz | yes |
| band_fmin, lowest locked frequency (300 MHz or less) | 189 MHz | 129 MHz | 293 MHz | yes |
| band_overlap (10% or more) | 89.5% | 86.7% | 90.7% | yes |
| lock_typ and lock_corners, loop holds lock (1) | 1 | 0 | 1 | typ, fast |
| phase_error, detector inputs, untrimmed (50 ps or less) | 3.5 ps | 132 ps | 1.3 ps | typ, fast |
| duty, error at the buffer (2% or less) | 8.8% | 9.8% | 6.2% | no |
| jitter, deterministic, peak to peak (20 ps or less) | 1.1 ps | 1.5 ps | 0.6 ps | yes |
| min_pulse, narrowest phase after hand-off (40% or more) | 37.6% | 38.4% | 38.9% | no |
| power at 600 MHz, typical (8 mW or less) | 2.53 mW | | | yes |
| hand-off step (replica mismatch; plan: under 30 ps) | -3.1 ps | -12.9 ps | -35.0 ps | |
| loop gain a = Icp Kdl / C over lock points (plan: 0.02 to 0.25) | 0.032 to 0.219 | 0.017 to 0.150 | 0.071 to 0.334 | |

All figures are from the schematic with estimated wire loads (no layout is drawn
yet), from one `signoff run signoff/dll.toml` of this revision in a clean clone:
the line bench for the band rows and the loop gain, the loop bench for the rest.
The loop bench is a noiseless transient, so its jitter is deterministic jitter
only. Lock is judged from the loop itself (every feedback edge of the last 30
cycles within T/16 of its reference edge and vctrl inside the pump's window);
the lock detector's own flag is printed beside it and is not yet reliable (see
`signoff/pending`). At slow the duty loop slows the trimmed cell until band 0
runs out of vctrl, which is the band-search case SR-1 of the design review.

The model rows (lock_time, bandwidth, duty_model), the self-test rows
(gate_time, no_false_gate and the monitor rows) and the logic and flow rows have
no bench yet. Every open row and its reason is in `signoff/pending`.

![Line tuning, typical corner](doc/line_tuning.png)
![Lock transient, typical corner](doc/loop_lock.png)

Run times in that run, one core a simulation: the line bench takes about 3
minutes a corner. The loop bench spends about 5 minutes on the open feedback
path, then times 10 cycles (97, 55 and 84 s at typ, slow and fast, operating
point included) and runs 210 cycles of 600 MHz in 21, 19 and 22 minutes. The
whole `make check` took 29 minutes on 8 cores.

## Commands

```
make loop     # the transistor loop at the typical corner, with its figures
make check    # the measurement tests and signoff run on every configuration
```

`make line`, `make leaf BENCH=pfd CORNER=slow` and `make plots` run single
benches. `.ci/run` installs the Python packages (`requirements.txt`) and runs
`make check`, then prints `signoff/pending`.

The project needs these tools on the machine: `signoff` (the sign-off command;
only its last line `SIGNOFF PASS` is signed off), ngspice 45 with OSDI, xschem,
the IHP SG13G2 kit under `PDK_ROOT`, GNU make and Python 3 with NumPy, SciPy,
Matplotlib and pytest.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | `vcdl`, `pwcl` and `dll_core`, which connect the leaves and add wire loads |
| `benches/` | the line and loop benches, the measurement code, leaf benches in `leaf/`, the behavioural loop in `behavioural/` |
| `signoff/` | `dll.toml`, the locked limits copy and `pending` |
| `doc/` | block ports, design review, design failures, plots |
| `tests/` | tests of the measurement code |

## Design notes

The loop starts from preset, which clamps vctrl to vpreset, the fastest line
setting. The start-control flip-flops open the line one falling edge after
release and the detector's reference input one cycle later, so the first
detector event is a feedback edge and the loop can only move up from below one
period. Bands switch a binary cap_cmim load on every stage and on the replicas
in htd and the lock detector, so the hold-off and the lock window track the
stage delay.

The loop bench first measures the open feedback path (line, pulse generators
and the htd replica) at the corner, picks the band whose lock point lies
nearest the middle of the pump's window, and finds vc1 for 50% duty at that
point. It then starts the closed loop there with the feedback 100 ps late,
hands off at cycle 60, enables the output and the duty loop at cycle 70 and
steps the reference by 50 ps at cycle 150, over 210 cycles in all. Where the
operating point does not converge (at slow), the run starts from the preset
voltages with every other node at 0 V and preset clears the state. In this first
loop the control steps come from the deck at fixed times through kit buffers,
not from the logic.

Wire loads before layout are capacitors named `Cw*`, 0.2 fF per um of expected
route plus 1 fF a fanout.
