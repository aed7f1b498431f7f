#!/usr/bin/env python3
"""Trimmed cell bench: rising-edge delay over the vc1 window against the duty point."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runner import BenchError, defined_subcircuits, environment, kit_cells, line_routes, run_ngspice  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402
from paths import band_levels, measure_pqg  # noqa: E402

EDGE = 50e-12
PERIOD = 3e-9
WINDOW_EDGE = 0.35
POINTS = 9
# the starve mirrors settle over the first edges, so a later line edge is timed
TIMED_EDGE = 2
SIGNALS = ("v(lin)", "v(t8)", "v(tc)", "v(tr)")
# set path and line gate, added to the line for a lock period near enough for paths.measure_pqg
PATH_ALLOWANCE = 0.4e-9
# 600 MHz less the line gate, the trimmed cell and the set path
LOCK_LINE_DELAY = 1.0e-9


def window(vdd, points=POINTS):
    """vc1 from the bottom to the top of the window, vdd/2 in the middle when points is odd."""
    return list(np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, points))


def trim_deck(env, points, band, files, period=PERIOD, cycles=1.6, signals=SIGNALS):
    """One run a (vctrl, vc1) point, the line driven at period and each run ending cycles
    periods after the timed edge."""
    vdd = float(env["vdd"])
    b0, b1, b2 = band_levels(band, vdd)
    stop = 0.2e-9 + (TIMED_EDGE + cycles) * period
    lines = [
        "* trimmed cell delay against vc1, driven by the line",
        f".include {env['header']}",
        f".include {env['netlist']}",
        kit_cells(["sg13g2_buf_4"], defined_subcircuits(env["netlist"])),
        ".param vt=0.6 vc=0.6",
        f"vdd vdd 0 {vdd}",
        f"vsrc src 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {period / 2 - EDGE:.4e} {period:.4e})",
        "xdrv lin src vdd 0 sg13g2_buf_4",
        "vctrl vctrl 0 {vc}",
        f"vb0 b0 0 {b0}",
        f"vb1 b1 0 {b1}",
        f"vb2 b2 0 {b2}",
        # vc1 is the duty pump's capacitor node, so both cells kick a real 1 pF
        "vvc1 vcs 0 {vt}",
        "Rvc1 vcs vc1 1k",
        "Cvc1 vc1 0 1p",
        "xline lin t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd 0 vcdl",
        *line_routes({"in": "lin"}),
        "xpg4 t4 p4 vdd 0 pgen",
        "xpg8 tc p8 vdd 0 pgen",
        "xpgr tr p8r vdd 0 pgen",
        "Cwp4 p4 0 14f",
        "Cwp8 p8 0 10f",
        "Cwp8r p8r 0 10f",
        # KLU, as in the line decks
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for (vctrl, vc1), name in zip(points, files):
        lines += [
            f"alterparam vc={vctrl:.4f}",
            f"alterparam vt={vc1:.4f}",
            "reset",
            # a 20 ps ceiling on the step keeps the delays within 0.5 ps of a 5 ps one, in 40% of the time
            f"tran 5p {stop:.4e} 0 20p",
            f"wrdata {name} " + " ".join(signals),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def edge_delays(wave, vdd, timed_edge=TIMED_EDGE, output="v(tc)"):
    """Rising and falling delay from tap 8 to the cell output at one line cycle."""
    level = vdd / 2
    time_s = wave["time"]
    rises = crossings(time_s, wave["v(t8)"], level, "rise")
    if rises.size <= timed_edge:
        raise BenchError(f"tap 8 rose {rises.size} times, the timed edge is number {timed_edge}")
    start = rises[timed_edge]
    falls = crossings(time_s, wave["v(t8)"], level, "fall")
    falls = falls[falls > start]
    out_rises = crossings(time_s, wave[output], level, "rise")
    out_rises = out_rises[out_rises > start]
    if falls.size == 0 or out_rises.size == 0:
        raise BenchError(f"no {output} rise or tap 8 fall after the timed edge")
    out_falls = crossings(time_s, wave[output], level, "fall")
    out_falls = out_falls[out_falls > falls[0]]
    if out_falls.size == 0:
        raise BenchError(f"{output} does not fall after tap 8")
    rise = float(out_rises[0] - start)
    fall = float(out_falls[0] - falls[0])
    # a rise past the tap's own fall means the cell swallowed the pulse
    if rise >= falls[0] - start:
        raise BenchError(f"{output} rose {rise:.3e} s after tap 8, past the tap's fall")
    return rise, fall


def first_line_delay(wave, vdd):
    """Line input to tap 8 on the first edge, before any other edge is in flight."""
    level = vdd / 2
    launched = crossings(wave["time"], wave["v(lin)"], level, "rise")
    arrived = crossings(wave["time"], wave["v(t8)"], level, "rise")
    if launched.size == 0 or arrived.size == 0:
        raise BenchError("no edge at the line input or at tap 8")
    return float(arrived[0] - launched[0])


def trim_curve(env, folder, vc1_points, band=0, vctrl=None, name="tcell", falls=False):
    """Rising delay of the trimmed cell (s) at each vc1, tap 8 to its output.

    The line runs at band and vctrl (vdd/2 unless given), as paths.measure_pqg
    runs it, with pulse generators on both cells as in the loop.
    """
    for key in ("header", "netlist", "vdd"):
        if key not in env:
            raise BenchError(f"environment has no {key}")
    if len(vc1_points) == 0:
        raise BenchError("no vc1 points")
    vdd = float(env["vdd"])
    vctrl = vdd / 2 if vctrl is None else vctrl
    folder = Path(folder)
    files = [f"{name}_{index}.txt" for index in range(len(vc1_points))]
    for file in files:
        (folder / file).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(trim_deck(env, [(vctrl, vc1) for vc1 in vc1_points], band, files))
    run_ngspice(deck, folder / f"{name}.log")
    rises, fall_delays, lines = [], [], []
    for file in files:
        wave = read_wrdata(folder / file, SIGNALS)
        rise, fall = edge_delays(wave, vdd)
        rises.append(rise)
        fall_delays.append(fall)
        lines.append(first_line_delay(wave, vdd))
    return (rises, fall_delays, lines) if falls else rises


def lock_vctrl(env, folder, band=0, target=LOCK_LINE_DELAY, points=6):
    """vctrl of this band where the line takes target from input to tap 8, held inside the window.

    The trimmed cell's input edge and the duty point both depend on how starved the
    line runs, so both are taken near a real lock point rather than at a fixed vctrl.
    """
    vdd = float(env["vdd"])
    levels = window(vdd, points)
    folder = Path(folder)
    files = [f"lock_{index}.txt" for index in range(points)]
    for file in files:
        (folder / file).unlink(missing_ok=True)
    deck = folder / "lock.sp"
    deck.write_text(trim_deck(env, [(level, vdd / 2) for level in levels], band, files))
    run_ngspice(deck, folder / "lock.log")
    found = []
    for level, file in zip(levels, files):
        try:
            found.append((level, first_line_delay(read_wrdata(folder / file, SIGNALS), vdd)))
        except BenchError:
            # the slow end of the window can take longer than the run
            continue
    if not found:
        raise BenchError(f"no edge reached tap 8 in band {band} at any vctrl")
    levels, delays = np.array(found).T
    # the line speeds up as vctrl rises, so the axis is read backwards
    return float(np.interp(target, delays[::-1], levels[::-1])), delays.tolist()


def trim_figures(vc1_points, delays, vdd, duty_point):
    """Range, vmid delay and margins of a measured curve around the duty point.

    Every figure is in seconds, volts or percent, and gain (the delay's fall
    per volt of vc1 at the duty point) in seconds a volt. The curve must fall
    as vc1 rises and must hold a point at vdd/2. vc1_duty and gain are NaN
    when the duty point lies outside the range.
    """
    vc1 = np.asarray(vc1_points, dtype=float)
    delay = np.asarray(delays, dtype=float)
    if vc1.ndim != 1 or vc1.shape != delay.shape or vc1.size < 3:
        raise ValueError(f"need at least three vc1 points with one delay each, have {vc1.shape} and {delay.shape}")
    if not (np.all(np.isfinite(vc1)) and np.all(np.isfinite(delay)) and np.isfinite(duty_point)):
        raise ValueError("non-finite vc1, delay or duty point")
    if np.any(delay <= 0) or duty_point <= 0:
        raise ValueError("delays and the duty point must be positive")
    order = np.argsort(vc1)
    vc1, delay = vc1[order], delay[order]
    if np.any(np.diff(vc1) == 0):
        raise ValueError("two delays at one vc1")
    if np.any(np.diff(delay) >= 0):
        raise ValueError("delay does not fall as vc1 rises")
    middle = np.flatnonzero(np.isclose(vc1, vdd / 2, atol=1e-4))
    if middle.size != 1:
        raise ValueError(f"no vc1 point at vdd/2 = {vdd / 2:.4f} V")

    vmid = float(delay[middle[0]])
    low, high = float(delay.min()), float(delay.max())
    inside = low <= duty_point <= high
    # np.interp needs a rising axis, so the falling curve is read backwards
    vc1_duty = float(np.interp(duty_point, delay[::-1], vc1[::-1])) if inside else float("nan")

    # gain of the segment that holds the duty point, which the duty loop's bandwidth scales with
    gain = float("nan")
    if inside:
        segment = min(int(np.searchsorted(vc1, vc1_duty, side="right")), vc1.size - 1)
        gain = float((delay[segment - 1] - delay[segment]) / (vc1[segment] - vc1[segment - 1]))
    return {
        "range_min": low,
        "range_max": high,
        "vmid": vmid,
        "duty_point": float(duty_point),
        "vc1_duty": vc1_duty,
        "move": float(duty_point) - vmid,
        "margin_low_pct": 100 * (duty_point - low) / duty_point,
        "margin_high_pct": 100 * (high - duty_point) / duty_point,
        "gain": gain,
    }


def duty_trim(env, folder, band=0, vctrl=None, points=POINTS):
    """Trimmed cell figures at this corner, with the duty point from the path delays.

    Without vctrl the line runs near its 600 MHz lock point in this band.
    """
    vdd = float(env["vdd"])
    if vctrl is None:
        vctrl, _ = lock_vctrl(env, folder, band)
    vc1_points = window(vdd, points)
    delays, falls, lines = trim_curve(env, folder, vc1_points, band, vctrl, falls=True)
    lock_period = max(lines) + max(delays) + PATH_ALLOWANCE
    paths = measure_pqg(env, folder, band=band, vctrl=vctrl, lock_period=lock_period)
    if paths["duty_point"] <= 0:
        found = ", ".join(f"{key} {paths[key] * 1e12:.1f} ps" for key in ("g", "q", "p"))
        raise BenchError(f"the duty point g + 2q - p is {paths['duty_point'] * 1e12:.1f} ps ({found}), "
                         f"which no delay can meet; the cell spans {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps")
    figures = trim_figures(vc1_points, delays, vdd, paths["duty_point"])
    figures["fall_max"] = max(falls)
    figures["lock_period"] = lock_period
    figures["vctrl"] = vctrl
    figures["curve"] = list(zip(vc1_points, delays))
    return figures


def main():
    env = environment()
    vdd = float(env["vdd"])
    figures = duty_trim(env, env["dir"])
    for vc1, delay in figures["curve"]:
        print(f"# vc1 {vc1:.3f} V: {delay * 1e12:.1f} ps")
    for key in ("range_min", "range_max", "vmid", "duty_point", "move", "fall_max", "lock_period"):
        print(f"{key}_ps = {figures[key] * 1e12:.1f}")
    print(f"vc1_duty_v = {figures['vc1_duty']:.4f}")
    print(f"gain_ps_per_v = {figures['gain'] * 1e12:.1f}")
    print(f"vctrl_v = {figures['vctrl']:.4f}")
    print(f"margin_low_pct = {figures['margin_low_pct']:.1f}")
    print(f"margin_high_pct = {figures['margin_high_pct']:.1f}")
    if not np.isfinite(figures["vc1_duty"]):
        raise BenchError(f"the duty point lies outside the trim range at {vdd} V")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"tcell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
