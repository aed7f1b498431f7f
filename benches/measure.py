"""Waveform measurements for the loop and line benches (seconds, volts, amperes, watts)."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

EDGES = ("rise", "fall")


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    ngspice 45 heads each column with the vector exactly as typed in the wrdata
    command (v(a), i(vdd), v(a,b)), so names are given the same way. They match
    without regard to case. Returns a dict of the vectors, keyed as asked, plus
    "time", and every vector in the file when names is None.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    body = [line for line in lines[1:] if line.strip()]
    if not body:
        raise ValueError(f"{path}: header but no data rows")

    for number, line in enumerate(lines[1:], start=2):
        width = len(line.split())
        if width and width != len(header):
            raise ValueError(f"{path}:{number}: {width} fields, header has {len(header)}")
    try:
        data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards (more than one run in the file?)")

    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), index)
    wanted = header[1:] if names is None else list(names)
    result = {"time": data[:, 0]}
    for name in wanted:
        if name.lower() not in columns:
            raise ValueError(f"{path}: no vector {name!r} (have {', '.join(header[1:])})")
        result[name] = data[:, columns[name.lower()]]
    return result


def _trace(time_s, values):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.shape != values.shape:
        raise ValueError(f"time and values differ in shape: {time_s.shape} and {values.shape}")
    if time_s.size < 2:
        raise ValueError("need at least two samples")
    return time_s, values


def crossings(time_s, values, level, edge):
    """Times where values cross level on the given edge, linearly interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time_s, values = _trace(time_s, values)

    # A sample exactly at level counts as high, so rises and falls always alternate
    high = values >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _cycles(time_s, values, level):
    rises = crossings(time_s, values, level, "rise")
    falls = crossings(time_s, values, level, "fall")
    if rises.size < 2:
        raise ValueError(f"need two rising edges for a full cycle, found {rises.size}")
    # the first fall after each rise, which alternation makes unique
    after = np.searchsorted(falls, rises[:-1], side="right")
    return rises, falls[after]


def duty_cycles(time_s, values, level):
    """High time over period for every full cycle, rise to next rise, as a fraction."""
    rises, falls = _cycles(time_s, values, level)
    return (falls - rises[:-1]) / np.diff(rises)


def pulse_widths(time_s, values, level):
    """High widths (rise to fall) and low widths (fall to next rise), each in time order."""
    rises, falls = _cycles(time_s, values, level)
    return falls - rises[:-1], rises[1:] - falls


def phase_error(ref_edges_s, fb_edges_s, period_s, min_pairs=4):
    """Mean of fb - ref over feedback edges paired with their nearest reference edge.

    Positive when the feedback is late. The result wraps at half a period.
    Reference edges before the first or after the last feedback edge are left
    unpaired, but one between them without a feedback edge is an error.
    """
    ref = np.sort(np.asarray(ref_edges_s, dtype=float))
    fb = np.sort(np.asarray(fb_edges_s, dtype=float))
    if period_s <= 0:
        raise ValueError(f"period must be positive, not {period_s}")
    if ref.size == 0 or fb.size < min_pairs:
        raise ValueError(f"{fb.size} feedback and {ref.size} reference edges, need {min_pairs} pairs")

    # nearest reference edge for each feedback edge
    right = np.clip(np.searchsorted(ref, fb), 0, ref.size - 1)
    left = np.maximum(right - 1, 0)
    nearest = np.where(np.abs(fb - ref[left]) <= np.abs(fb - ref[right]), left, right)
    offset = fb - ref[nearest]

    far = np.abs(offset) > period_s / 2
    if np.any(far):
        raise ValueError(f"feedback edge at {fb[far][0]:.6e} s has no reference edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("two feedback edges share one reference edge")
    inner = np.arange(nearest.min(), nearest.max() + 1)
    if inner.size != nearest.size:
        missing = ref[np.setdiff1d(inner, nearest)[0]]
        raise ValueError(f"reference edge at {missing:.6e} s has no feedback edge")
    return float(np.mean(offset))


def tie_pp(edges_s, period_s=None):
    """Peak-to-peak time-interval error of edges against a straight-line fit.

    With period_s given, the ideal edges are spaced by exactly that period and
    only their offset is free, so a frequency error shows as a ramp.
    """
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or edges.size < (2 if period_s else 3):
        raise ValueError(f"too few edges for a time-interval error: {edges.size}")
    intervals = np.diff(edges)
    nominal = period_s if period_s else float(np.median(intervals))
    if nominal <= 0 or np.any(np.abs(intervals / nominal - 1) > 0.5):
        raise ValueError("edge intervals stray over half a period (missing, extra or unsorted edge)")

    count = np.arange(edges.size)
    if period_s:
        error = edges - count * period_s
    else:
        slope, intercept = np.polyfit(count, edges, 1)
        error = edges - (intercept + slope * count)
    return float(np.ptp(error))


def average_power(time_s, supply_current_a, vdd_v, start_s, stop_s):
    """Mean power drawn from a supply over [start_s, stop_s], in watts.

    ngspice reports a source's current flowing into its positive node, so a
    supply that delivers power reads a negative current. The sign is turned
    here and a cell drawing power gives a positive result.
    """
    time_s, current = _trace(time_s, supply_current_a)
    if not start_s < stop_s:
        raise ValueError(f"empty window: {start_s} to {stop_s}")
    if start_s < time_s[0] or stop_s > time_s[-1]:
        raise ValueError(f"window {start_s} to {stop_s} lies outside the data, {time_s[0]} to {time_s[-1]}")

    inside = (time_s > start_s) & (time_s < stop_s)
    window = np.concatenate(([start_s], time_s[inside], [stop_s]))
    sampled = np.interp(window, time_s, current)
    charge = np.sum(np.diff(window) * (sampled[1:] + sampled[:-1]) / 2)
    return float(-vdd_v * charge / (stop_s - start_s))


def worst(values, key=None, mode="max"):
    """Name and value of the worst entry of a mapping, the largest or the smallest.

    Entries are numbers, or mappings from which key picks the number.
    The first entry wins a tie.
    """
    if mode not in ("max", "min"):
        raise ValueError(f"mode must be 'max' or 'min', not {mode!r}")
    if not values:
        raise ValueError("no values to pick from")

    picked = None
    for name, entry in values.items():
        number = float(entry if key is None else entry[key])
        if math.isnan(number):
            raise ValueError(f"{name}: value is NaN")
        if picked is None or (number > picked[1] if mode == "max" else number < picked[1]):
            picked = (name, number)
    return picked


def _response(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise ValueError(f"{name}: need at least 4 cycles of response, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: non-finite value in the response")
    return values


def decay_ratio(errors_s):
    """Ratio a cycle of errors_s fitted as amplitude * ratio**n, the ratio of a first-order
    sampled loop being 1 - a. Errors that do not decay (ratio outside 0 to 1) or that the fit
    can't follow are an error."""
    errors = _response(errors_s, "decay")
    if errors[0] == 0:
        raise ValueError("decay: the first error is zero")
    cycles = np.arange(errors.size, dtype=float)
    scaled = errors / abs(errors[0])
    try:
        (amplitude, ratio), _ = curve_fit(lambda n, amplitude, ratio: amplitude * ratio ** n, cycles, scaled,
                                          p0=(np.sign(errors[0]), 0.9), bounds=((-np.inf, 0.0), (np.inf, 1.0)))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"decay: no fit ({error})") from None
    if not 0 < ratio < 0.999 or amplitude * np.sign(errors[0]) < 0.5:
        raise ValueError(f"decay: the errors do not decay (ratio {ratio:.4f} a cycle)")
    return float(ratio)


class ShortDecay(ValueError):
    """A decay too short to tell its level from its amplitude."""


def decay_offset(errors_s):
    """Static offset of a decay, in s, from errors_s fitted as offset + amplitude * ratio**n.

    A loop that flags lock before its error has settled hands off while the decay is still
    under way, so the level it decays to is taken from the decay itself. A decay that spans
    less than one time constant can't tell its offset from its amplitude and is an error.
    """
    errors = _response(errors_s, "decay")
    scale = float(np.max(np.abs(errors)))
    if scale == 0:
        raise ValueError("decay: every error is zero")
    cycles = np.arange(errors.size, dtype=float)
    scaled = errors / scale
    start = (scaled[0] - scaled[-1], 0.9, scaled[-1])
    try:
        (amplitude, ratio, offset), _ = curve_fit(
            lambda n, amplitude, ratio, offset: offset + amplitude * ratio ** n, cycles, scaled,
            p0=start, bounds=((-np.inf, 0.0, -np.inf), (np.inf, 1.0, np.inf)))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"decay: no fit with an offset ({error})") from None
    if not 0 < ratio < 0.999 or abs(amplitude) < 0.1:
        raise ValueError(f"decay: the errors do not decay to a level (ratio {ratio:.4f} a cycle)")
    if ratio ** (errors.size - 1) > math.exp(-1):
        raise ShortDecay(f"decay: {errors.size} cycles are less than one time constant")
    return float(offset) * scale


def decay_agreement_pct(measured_s, model_s, offset_s):
    """Model against a measured decay of the phase error, both from the same first comparison.

    offset_s is the measured loop's static error, which the model lacks and which comes from
    the same run once it has settled. tau_pct is the difference of the two fitted time constants
    (-1/ln ratio) over the model's, and rms_pct the RMS difference over the model's first error.
    error_pct is the larger, so a loop gain off by a factor of 2 fails on tau_pct even where the
    RMS difference stays small.
    """
    measured = _response(measured_s, "measured") - float(offset_s)
    modelled = _response(model_s, "model")
    if measured.size != modelled.size:
        raise ValueError(f"decays differ in length: {measured.size} and {modelled.size}")
    tau = -1 / math.log(decay_ratio(measured))
    model_tau = -1 / math.log(decay_ratio(modelled))
    rms_pct = 100 * float(np.sqrt(np.mean((measured - modelled) ** 2))) / abs(modelled[0])
    tau_pct = 100 * abs(tau - model_tau) / model_tau
    return {"tau": tau, "model_tau": model_tau, "rms_pct": rms_pct, "tau_pct": tau_pct,
            "error_pct": max(rms_pct, tau_pct)}


def narrowest_phase(time_s, values, level, period_at):
    """Narrowest high or low phase as a share of the reference period in force when it began.

    period_at maps an array of times to the reference period at each.
    """
    rises, falls = _cycles(time_s, values, level)
    highs = falls - rises[:-1]
    lows = rises[1:] - falls
    shares = np.concatenate((highs / period_at(rises[:-1]), lows / period_at(falls)))
    return float(np.min(shares))


def cycle_drift(time_s, values, edges_s):
    """Change of values a cycle, from a straight line through their means over the cycles
    between edges_s. A mean over a whole cycle takes out the ripple within it, which a sample at
    one phase reads wherever a switching edge moves."""
    time_s, values = _trace(time_s, values)
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or edges.size < 4:
        raise ValueError(f"need at least three cycles for a drift, got {max(edges.size - 1, 0)}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("cycle edges must rise")
    if edges[0] < time_s[0] or edges[-1] > time_s[-1]:
        raise ValueError(f"cycles {edges[0]} to {edges[-1]} lie outside the data, {time_s[0]} to {time_s[-1]}")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time_s > start) & (time_s < stop)
        window = np.concatenate(([start], time_s[inside], [stop]))
        sampled = np.interp(window, time_s, values)
        means.append(np.sum(np.diff(window) * (sampled[1:] + sampled[:-1]) / 2) / (stop - start))
    slope, _ = np.polyfit(np.arange(len(means)), means, 1)
    return float(slope)


def pump_rest_error(drift_v, cap_f, source_a, sink_a):
    """High time over a duty pump's rest point, in s, from its node's drift a cycle.

    The pump adds source (T - h) - sink h a cycle, which is zero at its rest point h0, so the
    net charge C dV is -(source + sink)(h - h0): a node that climbs means a high time short
    of the rest point.
    """
    values = (drift_v, cap_f, source_a, sink_a)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"non-finite input to the pump's error: {values}")
    if cap_f <= 0 or source_a <= 0 or sink_a <= 0:
        raise ValueError(f"capacitance {cap_f} F and currents {source_a}, {sink_a} A must be positive")
    return -cap_f * drift_v / (source_a + sink_a)
