#!/usr/bin/env python3
"""Detector bench: g, q and p at a lock point, and the narrowest clk_corr phase when the reference misbehaves."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
from blocks import bias_levels, line_loads, measure_band  # noqa: E402
from runner import BenchError, defined_subcircuits, kit_cells, run_ngspice  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402
from paths import (EDGE, LOAD_CELLS, band_levels, environment, front_lines, measure_pqg,  # noqa: E402
                   pwcl_lines)

# 300 MHz is the worst case for a hold-off that must stay under T/2, 600 MHz for one over 0.4 T
FREQUENCIES = {"typ": (600e6, 300e6), "slow": (600e6,), "fast": (300e6,)}
# where the band search starts looking for the loop's own band
FIRST_BAND = {600e6: 1, 300e6: 5}
# a 30% pulse can die in a slow line at 300 MHz, which is the line bench's to show, so the cases use a square clock
DUTY_IN = 0.5
# line gate g and the set path p after the trimmed cell (the plan's g and p) at typ, about, to
# find the first lock point before the paths deck has timed them
GATE_AND_SET_PATH = 0.2e-9
# reference stops, as fractions of T after the last normal rising edge
PARKS = (0.55, 0.7, 0.9)
RUNT_AT, RUNT_WIDTH = 0.6, 0.1
CASE_CYCLES = 2


def control_lines(vdd, band, vctrl, vc1):
    b0, b1, b2 = band_levels(band, vdd)
    return [
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.4f}",
        f"vvc1 vc1 0 {vc1:.4f}",
        f"vb0 b0s 0 {b0}",
        f"vb1 b1s 0 {b1}",
        f"vb2 b2s 0 {b2}",
        "xb0 b0 b0s vdd 0 sg13g2_buf_1",
        "xb1 b1 b1s vdd 0 sg13g2_buf_1",
        "xb2 b2 b2s vdd 0 sg13g2_buf_1",
        f"vpre pres 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)",
        "xpre preset pres vdd 0 sg13g2_buf_1",
        "xfrc force pres vdd 0 sg13g2_buf_1",
    ]


def header(env, title):
    defined = defined_subcircuits(env["netlist"])
    return [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        kit_cells(LOAD_CELLS + ["sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_dfrbp_1"], defined),
    ]


# lock search

def lock_point(env, folder, frequency, loads, curves, allowance, vsearch):
    """Band and vctrl where g + line + p is one period, with allowance standing for g + p, in
    the band that the loop's search takes: the slowest band that is faster than the period at
    vsearch, so that it locks below vsearch.

    The line's delay from line_g to the trimmed cell is measured over the vctrl window, in
    the line decks of the line and model benches (no start_ctl or detectors), for the bands
    that the search passes through; curves keeps those measured so far.
    """
    vdd = float(env["vdd"])
    target = 1 / frequency - allowance
    points = line.vctrl_points(vdd)

    def locked(band):
        if band not in curves:
            curves[band] = measure_band(env, folder, band, vdd / 2, loads, arrival="v(tc)")
        delays = curves[band]
        if not delays.min() <= target <= delays.max():
            return None
        vctrl = line.lock_vctrl(line.tuning(points, delays), target, points[0], points[-1])
        return vctrl if vctrl is not None and vctrl < vsearch else None

    band = FIRST_BAND[frequency]
    # faster bands until one locks below vsearch, then slower ones while they still do
    while locked(band) is None:
        band -= 1
        if band < 0:
            raise BenchError(f"no band locks {frequency / 1e6:.0f} MHz below vsearch; see the band logs")
    while band < 7 and locked(band + 1) is not None:
        band += 1
    return band, locked(band)


# reference faults

def reference_pwl(vdd, period):
    """A square clock that parks high at each fraction of PARKS in turn, held 1.5 T and let go, then sends a runt.

    Returns the pwl corners, a window for each case from the last normal edge
    through the recovery, and the stop time.
    """
    points = [(0.0, 0.0)]
    windows = []
    t = 0.2e-9

    def pulse(rise, width):
        points.extend([(rise, 0.0), (rise + EDGE, vdd), (rise + width, vdd), (rise + width + EDGE, 0.0)])

    def normal(count):
        nonlocal t
        for _ in range(count):
            pulse(t, DUTY_IN * period)
            t += period

    normal(CASE_CYCLES)
    for park in PARKS:
        last = t - period
        points.extend([(last + park * period, 0.0), (last + park * period + EDGE, vdd)])
        t = last + park * period + 1.5 * period
        points.extend([(t, vdd), (t + EDGE, 0.0)])
        t += period
        normal(CASE_CYCLES)
        windows.append((f"park{round(park * 100)}", last, t - period))
    last = t - period
    pulse(last + RUNT_AT * period, RUNT_WIDTH * period)
    normal(3)
    windows.append(("runt", last, t))
    return points, windows, t


def case_deck(env, data_file, band, vctrl, period):
    vdd = float(env["vdd"])
    points, windows, stop = reference_pwl(vdd, period)
    pwl = " ".join(f"{time:.5e} {value:.4f}" for time, value in points)
    lines = header(env, "* detector under reference faults") + control_lines(vdd, band, vctrl, vdd / 2) + [
        f"vsrc src 0 pwl({pwl})",
        *front_lines(vdd, "0")[1:],
        *pwcl_lines(),
        # KLU, as in the line decks
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.4e}",
        f"wrdata {data_file} v(rxo) v(clk_corr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), windows


def narrowest_phase(time_s, corr, vdd, start, stop, period):
    """Shortest high or low stretch of clk_corr that ends inside [start, stop], as a fraction of T."""
    edges = np.sort(np.concatenate([crossings(time_s, corr, vdd / 2, "rise"), crossings(time_s, corr, vdd / 2, "fall")]))
    if edges.size < 2:
        raise BenchError("clk_corr has fewer than two edges")
    widths = np.diff(edges)
    ends = edges[1:]
    inside = (ends >= start) & (ends <= stop)
    if not np.any(inside):
        raise BenchError(f"no clk_corr edge between {start:.4e} and {stop:.4e} s")
    return float(np.min(widths[inside]) / period)


def run_cases(env, folder, band, vctrl, frequency):
    period = 1 / frequency
    name = f"cases_{int(frequency / 1e6)}"
    data = Path(folder) / f"{name}.txt"
    if data.exists():
        data.unlink()
    text, windows = case_deck(env, data.name, band, vctrl, period)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    run_ngspice(deck, Path(folder) / f"{name}.log")
    wave = read_wrdata(data, ["v(clk_corr)"])
    vdd = float(env["vdd"])
    return {case: narrowest_phase(wave["time"], wave["v(clk_corr)"], vdd, start, stop, period)
            for case, start, stop in windows}


def main():
    env = environment()
    folder = Path(env["dir"])
    corner = env["corner"]
    frequencies = FREQUENCIES.get(corner, FREQUENCIES["typ"])
    worst = None
    loads = line_loads(env, folder)
    vsearch = bias_levels(env, folder)["vsearch"]
    curves = {}
    # g and p hardly move with the line, so an estimate finds the first lock point, the paths
    # are measured there, and their sum then places every lock point
    allowance = GATE_AND_SET_PATH
    for frequency in frequencies:
        mhz = int(frequency / 1e6)
        band, vctrl = lock_point(env, folder, frequency, loads, curves, allowance, vsearch)
        if frequency == frequencies[0]:
            paths = measure_pqg(env, folder, band=band, vctrl=vctrl, lock_period=1 / frequency, name=f"paths_{mhz}")
            for key in ("g", "q", "p", "duty_point"):
                print(f"{key}_ps = {paths[key] * 1e12:.1f}")
            allowance = paths["g"] + paths["p"]
            band, vctrl = lock_point(env, folder, frequency, loads, curves, allowance, vsearch)
        print(f"band_{mhz} = {band}")
        print(f"vctrl_{mhz} = {vctrl:.3f}")
        phases = run_cases(env, folder, band, vctrl, frequency)
        for case, share in phases.items():
            print(f"min_phase_pct_{case}_{mhz} = {share * 100:.1f}")
        narrowest = min(phases.values())
        worst = narrowest if worst is None else min(worst, narrowest)
    print(f"min_phase_pct = {worst * 100:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"htd bench: {error}", file=sys.stderr)
        sys.exit(1)
