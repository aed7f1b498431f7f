"""Line measurements: the schedule of the feedback-delay decks, their delays, and the band plan."""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = range(8)
# Edges at each vctrl point, the last one timed. The first edge after a vctrl step runs slow
# while the stages' starving nodes settle, most at the low end of the window (86 ps in band 0
# at typ after the step to the second point, and 127 ps at the third point cold, on the drawn
# line), so every point gets one edge to settle and the three lowest points two. The first
# point starts from the operating point.
EDGES = (3, 3, 3, 2, 2, 2, 2, 2)
TOP_PERIOD = 0.55
WINDOW_MARGIN = 0.35
SHRINK_FLOOR = 60e-12
DRIFT = 20e-12
TARGETS_MHZ = (300, 600)
TABLE_MHZ = (300, 450, 600)
SEARCH_STEP_MHZ = 5
SHORTEST_PERIOD = 1.5e-9
POINTS = len(EDGES)
# With a tight truncation error the step stays near 20 ps on the edges and grows between them,
# which the slow bands' long periods need; a 50 ps step at the default tolerance reads 25 ps long.
STEP = 100e-12
TRTOL = 1
# the timed edge and the one before it may differ by this share of the delay
SETTLED = 0.05

# input period scale against the slow corner, where the line is slowest; the crossings of
# benches/crossings.py too, with room for a cold starved line
PERIOD_SCALE = {"slow": 1.0, "typ": 0.75, "fast": 0.55, "slow_cold": 1.25, "fast_hot_low": 0.8,
                "slow_fast_passives": 1.0, "fast_slow_passives": 0.6}

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"undefined parameter|too (few|many) parameters for subcircuit", re.I | re.M)


def input_period(band, corner):
    # the longest feedback delay, at the slow end of the window, ends 0.4 ns before the next clear
    if corner not in PERIOD_SCALE:
        raise ValueError(f"no input period for the corner {corner!r}")
    return (3.8e-9 + 1.7e-9 * band) * PERIOD_SCALE[corner]


def schedule(band, corner, edges=EDGES):
    """Start time, period and edge count of every vctrl point. The line is about twice
    as fast at the top of the window as at the bottom, so the period shrinks as vctrl
    rises."""
    longest = input_period(band, corner)
    # the clear before each edge must come after the set pulse, even on band 0 at fast
    periods = np.maximum(longest * np.linspace(1.0, TOP_PERIOD, len(edges)), SHORTEST_PERIOD)
    counts = np.array(edges)
    starts = np.concatenate(([0.0], np.cumsum(counts * periods)[:-1]))
    return starts, periods, counts


def vctrl_points(vdd, points=POINTS):
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, points)


def chain_delays(path, band, vdd, corner, edges=EDGES, launch="v(line_g)", arrival="v(p8r)"):
    """Delay from a rising launch edge to the next rising arrival edge at the last edge of
    every vctrl point, one value a point."""
    trace = measure.read_wrdata(path, [launch, arrival])
    starts, periods, counts = schedule(band, corner, edges)
    launches = measure.crossings(trace["time"], trace[launch], vdd / 2, "rise")
    launches = launches[launches < starts[-1] + counts[-1] * periods[-1]]
    arrivals = measure.crossings(trace["time"], trace[arrival], vdd / 2, "rise")
    expected = int(counts.sum())
    if launches.size != expected:
        raise ValueError(f"band {band}: {launches.size} edges at {launch}, expected {expected}")
    if arrivals.size == 0 or arrivals[0] < launches[0]:
        raise ValueError(f"band {band}: {arrival} rose before the first edge at {launch}, or never")
    ends = np.cumsum(counts)

    delays = []
    for point, period in enumerate(periods):
        taken = []
        for start in launches[ends[point] - 2:ends[point]]:
            later = arrivals[arrivals > start]
            if later.size == 0 or later[0] - start > 0.9 * period:
                raise ValueError(f"band {band}: no {arrival} edge within {0.9 * period:.3e} s of {launch} at {start:.4e} s")
            taken.append(later[0] - start)
        if abs(taken[0] - taken[1]) > SETTLED * taken[1]:
            raise ValueError(f"band {band}: the last two edges at point {point} differ by "
                             f"{abs(taken[0] - taken[1]):.3e} s, so the line has not settled")
        delays.append(float(taken[1]))
    return np.array(delays)


# band plan

def shrink(move):
    return max(SHRINK_FLOOR, abs(move) + DRIFT)


def locked_interval(ranges, cut):
    """Contiguous interval of lockable periods that holds the shortest one, from raw (tmin, tmax) ranges."""
    shrunk = sorted((low + cut, high - cut) for low, high in ranges if high - low > 2 * cut)
    if not shrunk:
        raise ValueError("no band has a lockable range")
    low, high = shrunk[0]
    for start, end in shrunk[1:]:
        if start > high:
            break
        high = max(high, end)
    return low, high


def least_overlap(ranges):
    """Least overlap of adjacent raw ranges, as a percentage of the narrower one."""
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges, ranges[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise ValueError("a band has an empty range")
        shares.append(100 * max(0.0, min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return min(shares)


def tuning(points, delays):
    """Monotone interpolation of T(vctrl); T must fall as vctrl rises."""
    points = np.asarray(points, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if points.size < 3 or points.shape != delays.shape:
        raise ValueError("a tuning curve needs three or more points, one delay each")
    if np.any(np.diff(delays) >= 0):
        raise ValueError("T(vctrl) does not fall steadily with vctrl")
    return PchipInterpolator(points, delays)


def search_band(curves, vsearch, period):
    """The slowest band whose delay at vsearch is still below period, or None."""
    chosen = None
    for band, curve in enumerate(curves):
        if float(curve(vsearch)) < period:
            chosen = band
    return chosen


def lock_vctrl(curve, period, low, high):
    """vctrl in [low, high] where the curve meets period, or None."""
    if not float(curve(high)) <= period <= float(curve(low)):
        return None
    for root in curve.solve(period, extrapolate=False):
        if low - 1e-9 <= root <= high + 1e-9:
            return float(root)
    return None


def lock_points(curves, window, vsearch, shifts, frequencies):
    """Lock points that the band search can choose: (frequency, band, vctrl, shift), and the misses.

    For every frequency the search keeps the slowest band that is faster than
    the period at vsearch, and the loop then locks where that band's delay plus
    the trimmed cell's shift equals the period.
    """
    low, high = window
    found, missed = [], []
    for frequency in frequencies:
        period = 1 / frequency
        band = search_band(curves, vsearch, period)
        for shift in shifts:
            vctrl = None if band is None else lock_vctrl(curves[band], period - shift, low, high)
            if vctrl is None:
                missed.append((frequency, band, shift))
            else:
                found.append((frequency, band, vctrl, shift))
    return found, missed


def kdl(curve, vctrl):
    """|dT/dvctrl| in s/V."""
    return abs(float(curve.derivative()(vctrl)))


def kdl_ratio(curve, low, high, samples=50):
    """Largest over smallest |dT/dvctrl| on [low, high]."""
    slopes = np.abs(curve.derivative()(np.linspace(low, high, samples)))
    if np.min(slopes) <= 0:
        raise ValueError("T(vctrl) is flat inside the span")
    return float(np.max(slopes) / np.min(slopes))


def band_rows(points, delays, curves, slews, vsearch, vpreset, move):
    """The line bench's figures as (name, value, format) in print order, and the frequencies
    from 300 to 600 MHz with no lock point as (frequency, band, trim shift). slews holds the
    pump's up and down slew of vctrl (V/s) by band at vsearch."""
    window = (float(points[0]), float(points[-1]))
    ranges = [(float(np.min(values)), float(np.max(values))) for values in delays]
    cut = shrink(move)
    low, high = locked_interval(ranges, cut)
    fmax, fmin = 1e-6 / low, 1e-6 / high
    rows = [("fmax_mhz", fmax, ".2f"), ("fmin_mhz", fmin, ".2f"), ("overlap_pct", least_overlap(ranges), ".2f"),
            ("fmax_margin_pct", 100 * (fmax / 600 - 1), ".2f"), ("fmin_margin_pct", 100 * (1 - fmin / 300), ".2f"),
            ("trim_move_ps", move * 1e12, ".2f"), ("shrink_ps", cut * 1e12, ".2f"),
            ("vsearch_v", vsearch, ".4f"), ("vpreset_v", vpreset, ".4f")]
    for band in BANDS:
        rows += [(f"tmin_b{band}_ns", ranges[band][0] * 1e9, ".4f"), (f"tmax_b{band}_ns", ranges[band][1] * 1e9, ".4f"),
                 (f"slew_up_b{band}_vus", slews["up"][band] * 1e-6, ".4f"),
                 (f"slew_down_b{band}_vus", slews["down"][band] * 1e-6, ".4f")]
    for band in range(1, len(curves)):
        rows.append((f"step_b{band}", float(curves[band](vsearch) / curves[band - 1](vsearch)), ".4f"))

    # lock points that the search can choose, 300 to 600 MHz, before and after the duty trim
    frequencies = np.arange(300, 600 + SEARCH_STEP_MHZ / 2, SEARCH_STEP_MHZ) * 1e6
    found, missed = lock_points(curves, window, vsearch, (0.0, move), frequencies)
    rows.append(("search_misses", len(missed), "d"))
    if not found:
        raise ValueError("the search finds no lock point from 300 to 600 MHz")

    # loop gain a = Icp Kdl / C a cycle, with the weaker and the stronger pump direction
    weak = np.minimum(slews["up"], slews["down"])
    strong = np.maximum(slews["up"], slews["down"])
    rows.append(("gain_min", min(kdl(curves[band], vctrl) * weak[band] for _, band, vctrl, _ in found), ".4f"))
    rows.append(("gain_max", max(kdl(curves[band], vctrl) * strong[band] for _, band, vctrl, _ in found), ".4f"))

    ratios = []
    for band in BANDS:
        used = [vctrl for _, each, vctrl, _ in found if each == band]
        if used:
            ratio = kdl_ratio(curves[band], min(used), max(used))
            ratios.append(ratio)
            rows += [(f"kdl_ratio_b{band}", ratio, ".3f"), (f"span_b{band}_v", max(used) - min(used), ".4f")]
    rows.append(("kdl_ratio_max", max(ratios), ".3f"))

    for mhz in TABLE_MHZ:
        for frequency, band, vctrl, shift in found:
            if shift == 0 and abs(frequency - mhz * 1e6) < 1:
                gain = kdl(curves[band], vctrl) * 0.5 * (slews["up"][band] + slews["down"][band])
                rows += [(f"band_{mhz}", band, "d"), (f"vlock_{mhz}_v", vctrl, ".4f"), (f"gain_{mhz}", gain, ".4f")]
    return rows, missed


def plot(path, points, delays, vsearch, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, values in enumerate(delays):
        axes.plot(points, values * 1e9, marker="o", markersize=3, label=f"band {band}")
    for mhz in TARGETS_MHZ:
        axes.axhline(1e3 / mhz, color="grey", linestyle="--", linewidth=1)
        axes.text(points.min(), 1e3 / mhz, f" {mhz} MHz", va="bottom", fontsize=8, color="grey")
    axes.axvline(vsearch, color="grey", linestyle=":", linewidth=1)
    axes.text(vsearch, axes.get_ylim()[1], " vsearch", va="top", fontsize=8, color="grey")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("feedback delay T (ns)")
    axes.set_title(f"Line tuning, {corner} corner, trimmed cell at vmid", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
