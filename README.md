# DLL with pulse-width control, IHP SG13G2

A delay-locked loop for the clock and strobe path of a DDR PHY, in IHP SG13G2
1.2 V CMOS. It takes a 300 to 600 MHz reference of 30 to 60% duty cycle and
returns a clock whose rising edge is aligned to the reference and whose duty
cycle is corrected to 50%. An eight-stage current-starved line locks to one
reference period. The corrected clock rises on a pulse from tap 8 and falls on a
pulse from tap 4, so only rising reference edges matter, and a second, slower
loop trims the eighth stage until the output duty is 50%. Once lock is flagged, a
glitch-free multiplexer moves the detector's feedback from a replica of the
corrected clock's rising path to the corrected clock itself.

```
ref_in -> rx -+-> gmux (matched) -> start_ctl ------------------> pfd ref
              |                                    pfd fb <----- start_ctl (matched gate) <- gmux <-+
              |                    pfd -> cp -> vctrl (cap_cmim) -> every stage                     |
              +-> start_ctl -> dstage x7 -> tcell (stage 8, trimmed by vc1)                          |
                                  | tap 4       | tap 8                                              |
                                 pgen          pgen -> htd -> clk_corr ------------------------ in 1 |
                                  +------------------>  ^                                            |
                                                        | tap 8 -> pgen -> htd replica --------- in 0+
              clk_corr -> outgate -> obuf -> clk_out (200 fF) -> dpump -> vc1
rx -> div8 (TSPC) -> clk_div
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), at the
corner named, from the run named in its row. "model" marks figures of the
phase-domain model, which is not built yet. The figures that count are those of
`signoff run signoff/dll.toml`; rows not yet met are listed in `signoff/pending`.

| Row (limit of the specification) | typ | slow | fast | Run, source |
|---|---|---|---|---|
| band_fmax, highest locked frequency (600 MHz or more) | 873 MHz | 615 MHz | 1191 MHz | line bench, `signoff run`, schematic |
| band_fmin, lowest locked frequency (300 MHz or less) | 189 MHz | 129 MHz | 293 MHz | line bench, `signoff run`, schematic |
| band_overlap (10% or more) | 89.5% | 86.7% | 90.7% | line bench, `signoff run`, schematic |
| lock_typ, loop holds lock at 600 MHz, 30% input (1) | LOCK_TYP | | | loop bench, schematic |
| phase_error, detector inputs, untrimmed (50 ps or less) | PHASE_TYP | | | loop bench, schematic |
| duty, error at the buffer (2% or less) | DUTY_TYP (open) | | | loop bench, schematic |
| jitter, deterministic, peak to peak (20 ps or less) | DJ_TYP | | | loop bench, schematic, noiseless run |
| min_pulse, narrowest phase after hand-off (40% or more) | MINP_TYP (open) | | | loop bench, schematic |
| power at 600 MHz (8 mW or less) | POWER_TYP | | | loop bench, schematic |
| hand-off step (no limit; replica mismatch) | HANDOFF_TYP | | | loop bench, schematic |
| loop gain a = Icp Kdl / C over lock points (plan: 0.02 to 0.25) | 0.032 to 0.219 | 0.017 to 0.150 | 0.071 to 0.334 | line bench, `signoff run`, schematic |

The slow and fast columns of the loop rows are filled by `signoff run` in CI and
printed there; this first cut was brought up at typ. The model rows (lock_time,
bandwidth, duty_model), the self-test rows (gate_time, no_false_gate and the
monitor rows) and the logic and flow rows have no bench yet. Every open row and
its reason is in `signoff/pending`.

Run times on one core: the line bench takes about 3 minutes a corner, and the
loop bench about 25 minutes at typ (5 minutes of open-path measurement, then
210 cycles of 600 MHz at about 5 s a cycle).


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
hands off at cycle 90, enables the output and the duty loop at cycle 100 and
steps the reference by 50 ps at cycle 220. In this first loop the control steps
come from the deck at fixed times through kit buffers, not from the logic.

Wire loads before layout are capacitors named `Cw*`, 0.2 fF per um of expected
route plus 1 fF a fanout.
