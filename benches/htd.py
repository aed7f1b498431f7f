#!/usr/bin/env python3
"""Detector bench: g, q and p at a lock point, and the narrowest clk_corr phase when the reference misbehaves."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runner import BenchError, defined_subcircuits, kit_cells, run_ngspice  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402
from paths import (EDGE, LOAD_CELLS, ROOT, band_levels, environment, front_lines,  # noqa: E402
                   measure_pqg, pwcl_lines)

# 300 MHz is the worst case for a hold-off that must stay under T/2, 600 MHz for one over 0.4 T
FREQUENCIES = {"typ": (600e6, 300e6), "slow": (600e6,), "fast": (300e6,)}
BANDS = {600e6: (0, 1, 2, 3), 300e6: (5, 6, 4, 7, 3)}
# a 30% pulse can die in a slow line at 300 MHz, which is the line bench's to show, so the cases use a square clock
DUTY_IN = 0.5
SEARCH_CYCLES = 2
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
        f".include {ROOT / 'spice/vcdl.sp'}",
        kit_cells(LOAD_CELLS + ["sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_dfrbp_1"], defined),
    ]


# lock search

def search_deck(env, period, points, vc1):
    """Line delay, line_g to the trimmed cell, at each (band, vctrl) on a steady clock.

    Every line_g edge gives one trimmed-cell edge, so edges are paired by count
    and a line longer than the period still measures.
    """
    vdd = float(env["vdd"])
    source = f"pulse(0 {vdd} 0.2n {EDGE} {EDGE} {DUTY_IN * period - EDGE:.4e} {period:.4e})"
    lines = header(env, "* lock search for the detector bench") + [
        ".param vc=0.6 bz=0 bo=0 bt=0",
        f"vdd vdd 0 {vdd}",
        "vctrl vctrl 0 {vc}",
        f"vvc1 vc1 0 {vc1:.4f}",
        "vb0 b0 0 {bz}",
        "vb1 b1 0 {bo}",
        "vb2 b2 0 {bt}",
        f"vpre pres 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)",
        "xpre preset pres vdd 0 sg13g2_buf_1",
        "vfb fbm 0 0",
        *front_lines(vdd, source),
        "xpg8 tc p8 vdd 0 pgen",
        "Cwp8 p8 0 5f",
        "xpgr tr p8r vdd 0 pgen",
        "Cwp8r p8r 0 5f",
        ".control",
        "set num_threads=1",
    ]
    # start_ctl lets a reference edge pass only once tap 4 has cleared the line's input, so a line
    # slower than two periods skips every other edge while its mirrors settle from the operating
    # point; edges still pair by count, and the run leaves room for two skipped edges
    stop = 0.2e-9 + (SEARCH_CYCLES + 4.5) * period
    for index, (band, vctrl) in enumerate(points):
        b0, b1, b2 = band_levels(band, vdd)
        lines += [
            f"alterparam vc={vctrl:.4f}", f"alterparam bz={b0}", f"alterparam bo={b1}", f"alterparam bt={b2}",
            "reset",
            f"tran 10p {stop:.4e}",
            f"meas tran tgate{index} when v(line_g)={vdd / 2} rise={SEARCH_CYCLES}",
            f"meas tran tout{index} when v(tc)={vdd / 2} rise={SEARCH_CYCLES}",
            f"echo point {index} $&tgate{index} $&tout{index}",
        ]
    return "\n".join(lines + [".endc", ".end"])


def line_delays(env, folder, period, points, vc1, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(search_deck(env, period, points, vc1))
    log, _ = run_ngspice(deck, Path(folder) / f"{name}.log")
    delays = {}
    for index, gate, out in re.findall(r"(?m)^point (\d+) (\S+) (\S+)", log):
        try:
            delays[int(index)] = float(out) - float(gate)
        except ValueError:
            continue
    return [delays.get(index) for index in range(len(points))]


def lock_point(env, folder, frequency, paths):
    """Band and vctrl where g + line + p is one period.

    Three vctrl points find the band whose window holds the period, then two
    steps refine vctrl by interpolating line speed, which is closer to linear
    in vctrl than delay is near the slow end.
    """
    vdd = float(env["vdd"])
    period = 1 / frequency
    low, high = 0.35, vdd - 0.35
    target = period - paths["g"] - paths["p"]
    mhz = int(frequency / 1e6)
    bracket = None
    for band in BANDS[frequency]:
        points = [(band, float(v)) for v in np.linspace(low, high, 3)]
        delays = line_delays(env, folder, period, points, vdd / 2, f"search_{mhz}_b{band}")
        rows = [(v, d) for (_, v), d in zip(points, delays) if d is not None]
        for (v1, d1), (v2, d2) in zip(rows, rows[1:]):
            if d2 <= target <= d1:
                bracket = (band, (v1, d1), (v2, d2))
        if bracket:
            break
    if not bracket:
        raise BenchError(f"no band locks {mhz} MHz; see the search logs")
    band, (v1, d1), (v2, d2) = bracket
    for step in range(2):
        vctrl = v1 + (1 / target - 1 / d1) / (1 / d2 - 1 / d1) * (v2 - v1)
        delay = line_delays(env, folder, period, [(band, vctrl)], vdd / 2, f"search_{mhz}_step{step}")[0]
        if delay is None:
            raise BenchError(f"refining vctrl in band {band} at {mhz} MHz failed; see search_{mhz}_step{step}.log")
        if delay > target:
            v1, d1 = vctrl, delay
        else:
            v2, d2 = vctrl, delay
    vctrl = v1 + (1 / target - 1 / d1) / (1 / d2 - 1 / d1) * (v2 - v1)
    return band, float(vctrl)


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
    # g and p hardly move with the line, so one estimate in band 0 serves the search
    vdd = float(env["vdd"])
    line = line_delays(env, folder, 1 / 600e6, [(0, vdd / 2)], vdd / 2, "search_start")[0]
    if line is None:
        raise BenchError("the line did not run in band 0; see search_start.log")
    first = measure_pqg(env, folder, lock_period=line + 0.2e-9, name="paths_start")
    for frequency in frequencies:
        mhz = int(frequency / 1e6)
        band, vctrl = lock_point(env, folder, frequency, first)
        print(f"band_{mhz} = {band}")
        print(f"vctrl_{mhz} = {vctrl:.3f}")
        # the paths are gate delays, so the first lock point alone keeps the run under ten minutes
        if frequency == frequencies[0]:
            paths = measure_pqg(env, folder, band=band, vctrl=vctrl, lock_period=1 / frequency, name=f"paths_{mhz}")
            for key in ("g", "q", "p", "duty_point"):
                print(f"{key}_ps = {paths[key] * 1e12:.1f}")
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
