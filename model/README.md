# Phase-domain model

The model steps the DLL once a reference cycle. At each rising reference edge the
detector compares it with the feedback edge that the line launched one edge
earlier, so the phase error is the feedback delay minus the period:

    error = g + 8d(band, vctrl) + d_t(vc1) + p - T

The pump then moves vctrl by Icp(band) · error / C, up for a late feedback edge.
Near lock the error shrinks by (1 - a) a cycle, with a = Icp · Kdl / C and Kdl the
slope of the feedback delay against vctrl. The duty loop moves vc1 by the duty
pump's net current times T over its capacitance. With the line locked, clk_corr's
high time is T + q - D2 - d_t - p, D1 and D2 being the line's halves (line input to
tap 4 and tap 4 to tap 8), so the duty is 50% where D2 + d_t equals g + 2q - p + D1.
The trim curve is therefore D2 + d_t, tap 4's rise to the trimmed cell's, and the
duty point is g + 2q - p + D1. D1 and D2 come from the paths deck, whose line runs
from the receiver and start_ctl as in the core, and d_t from the trim deck. In lock the model's high time is
T/2 + (duty_point - trim(vc1))/2, the hand-off step and the output skew aside, which
is exact at the lock point where the duty point was measured. Timing the cell from
tap 8 instead fails at 300 MHz and fast, where its output crosses mid-supply before
tap 8's slow ramp does.

`Core` holds that state and takes the logic's outputs each cycle, and
`sequence.StartUp` is the logic's start-up sequence in Python (flush, band search
at vsearch, acquisition from vpreset, hand-off, run, loss of lock). The logic
bench drives `Core` from the RTL instead.

## Parameters

`corners.json` holds one record a corner, read by `load_corner`. The model bench
(`signoff sim signoff/dll.toml model --corner C`) measures every entry on the
block schematics and the drawn line and writes it beside its figures, and
`make model-table` runs the three corners and collects them. The file says how it
was made: `estimate` is true for the first guess from the plan's budgets, which no
simulation made.

The trimmed cell and the paths are measured at two lock points, 600 MHz with a
30% input and 300 MHz with a 60% input, each in the band that the search takes
there. `Params(record, corner, fref)` takes the lock point of fref (600 MHz unless
given), so the duty at 300 MHz comes from 300 MHz measurements. Figures swept over
frequency take, at each frequency, the worse of the two lock points on either side.

| Entry | Measured on |
|---|---|
| line delay by band and vctrl, vc1 at vmid | a deck a band, line_g to the replica's set pulse with the line, both trimmed cells and both pulse generators alone, start_ctl's and the detectors' inputs as measured capacitors; the line gate g and the replica detector's set path at the 600 MHz lock point are added to every point, so the entry runs from the receiver's output to fb_rep |
| pump up and down current by band and vctrl, vpreset, vsearch, vmid | cp with its own bias leaf, a DC sweep of the held vctrl |
| capacitance on vctrl and on vc1 | AC current into each node with every block on it, plus the Cw* wire loads |
| trim delay by vc1 (tap 4's rise to the trimmed cell's) | D2 from the paths deck plus tap 8 to the cell's output from the tcell bench's deck, run at the lock point's band, vctrl and period |
| g, p, q, D1, D2, duty point, hand-off step, replica set path | the paths deck at the lock point, with the lock point's input duty and the wire loads of dll_core and pwcl |
| duty pump source and sink, output skew | dpump on clk_out through outgate and obuf into 200 fF, at 300 and 600 MHz |

The loop bench takes a reduced record (`measure_blocks(env, reduced=True)` in
benches/blocks.py). Every band is run at vsearch alone, which is where the search
decides, and only the bands that the search takes at the two lock points get
their whole curve. The other rows of the line table are null, and `Params` raises
an error when one of them is asked for.

## Figures

| Figure | How the model gets it |
|---|---|
| lock_cycles | reset to the run state with `StartUp`, worst over 300 to 600 MHz in 25 MHz steps and 30 and 60% input |
| bw_ratio | exact -3 dB point of the two loops together (the sampled loop matrix [[a, a], [b/2, b]] with b the duty loop's own gain), worst over the lock points that the search picks and both pump directions |
| ready_cycles | reset to ready with `StartUp`, which waits for 8 clk_div cycles of duty_flag low after the output opens, worst over the same frequencies and duties as lock_cycles |
| duty_err_pct | output duty after the duty loop settles from vmid, the worse of 300 and 600 MHz at 60% input, each on its own lock point's parameters and checked against the static rest point; duty_err_300_pct and duty_err_600_pct give each |

Only rising reference edges reach the line, so the input duty changes nothing
in the model. It is swept anyway so that the figure covers the stated range.
