"""Lock points, step responses and the figures of the model rows."""

import numpy as np
from scipy.optimize import brentq

from .core import Core
from .sequence import lock_cycles

LOCKED = {"preset": False, "cp_en": True, "sel_corr": True, "out_en": True, "pwcl_en": True,
          "arm": True, "missing_clr": False}
FREQUENCIES = np.linspace(300e6, 600e6, 13)
DUTIES = (0.3, 0.6)
# with b = 0.04 the pair's bandwidth at a = 0.24 is 0.048 fref


class ModelError(RuntimeError):
    pass


def search_band(params, period):
    """The band that the search keeps: the slowest whose loop delay at vsearch is below T, or None."""
    chosen = None
    for band in range(8):
        if params.search_delay(band) < period:
            chosen = band
    return chosen


def lock_vctrl(params, band, period, vc1, sel_corr=True):
    """vctrl at which the feedback delay equals period, or None outside the pump's window."""
    extra = params.handoff_step if sel_corr else 0.0
    low, high = params.window

    def miss(vctrl):
        return params.feedback_delay(band, vctrl, vc1) + extra - period

    if miss(low) * miss(high) > 0:
        return None
    return brentq(miss, low, high, xtol=1e-7)


def duty_rest(params, band, fref):
    """vc1 where the duty pump's net current vanishes with the main loop locked, and the
    duty there. Where no vc1 in the window balances the pump, vc1 rests at the window end."""
    period = 1.0 / fref
    core = Core(params, fref)
    low, high = params.window

    def net(vc1):
        vctrl = lock_vctrl(params, band, period, vc1)
        if vctrl is None:
            raise ModelError(f"band {band} does not lock {fref / 1e6:.0f} MHz at vc1 = {vc1:.3f} V")
        core.vctrl, core.vc1, core.last_period = vctrl, vc1, period
        duty = np.clip(core.high_time(band) / period, 0.0, 1.0)
        source, sink = params.duty_pump(fref, vc1)
        return source * (1 - duty) - sink * duty, duty

    # the main loop may lock over part of the vc1 window only
    grid = [float(v) for v in np.linspace(low, high, 41) if lock_vctrl(params, band, period, v) is not None]
    if not grid:
        raise ModelError(f"band {band} does not lock {fref / 1e6:.0f} MHz anywhere in the vc1 window")
    currents = [net(v)[0] for v in grid]
    for (v1, i1), (v2, i2) in zip(zip(grid, currents), zip(grid[1:], currents[1:])):
        if i1 * i2 <= 0:
            vc1 = brentq(lambda v: net(v)[0], v1, v2, xtol=1e-7)
            return vc1, float(net(vc1)[1])
    vc1 = grid[-1] if currents[0] > 0 else grid[0]
    if vc1 not in (low, high):
        raise ModelError(f"the duty loop drives vc1 past {vc1:.3f} V, where band {band} stops locking {fref / 1e6:.0f} MHz")
    return vc1, float(net(vc1)[1])


def locked_core(params, fref, band, duty_in=0.3, vc1=None, duty_loop=True):
    """A Core in lock at fref in band with the hand-off done. The duty loop runs from its rest
    point, or from vc1 when given; without it vc1 is held at vmid."""
    period = 1.0 / fref
    if not duty_loop:
        vc1 = params.vmid
    elif vc1 is None:
        vc1, _ = duty_rest(params, band, fref)
    vctrl = lock_vctrl(params, band, period, vc1)
    if vctrl is None:
        raise ModelError(f"band {band} has no lock point at {fref / 1e6:.1f} MHz")
    core = Core(params, fref, duty_in)
    controls = dict(LOCKED, band=band, pwcl_en=duty_loop)
    core.cycle(dict(controls, preset=True))
    core.vctrl, core.vc1 = vctrl, vc1
    for _ in range(2):
        core.cycle(controls)
        core.vctrl, core.vc1 = vctrl, vc1
    return core, controls


def period_step_response(params, fref, band, step_fraction, cycles, vc1=None, duty_loop=True):
    """Phase error at the detector (s), one value a reference cycle, after the period steps.

    The loop starts in lock at fref in band with the hand-off done and the duty loop on at
    its rest point (or at vc1 when given), or off with vc1 at vmid when duty_loop is false.
    The period then becomes (1 + step_fraction) / fref;
    element 0 is the first comparison at the new period, so it is close to -step_fraction / fref,
    and each later element shrinks by about (1 - a) in the linear range.
    """
    if cycles < 1:
        raise ValueError("cycles must be 1 or more")
    core, controls = locked_core(params, fref, band, vc1=vc1, duty_loop=duty_loop)
    core.set_reference(fref / (1 + step_fraction))
    errors = []
    for _ in range(cycles):
        core.cycle(controls)
        errors.append(core.error)
    return np.array(errors)


def bandwidth_from_response(errors, step):
    """-3 dB frequency over fref of the sampled loop, from the error after a period step.

    The delay tracks the period as step + error, so its impulse response is the first
    difference of (step + error) / step, counted from the step, and |H| is evaluated on the
    unit circle. The response must have settled within the samples given.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 8 or not np.all(np.isfinite(errors)) or step == 0:
        raise ModelError("the step response is too short, not finite or has no step")
    tracked = 1 + errors / step
    if abs(tracked[-1] - 1) > 0.02:
        raise ModelError(f"the step response has not settled ({tracked[-1]:.3f} of the step)")
    impulse = np.diff(np.concatenate(([0.0], tracked)))
    theta = np.linspace(1e-4, np.pi, 4000)
    gain = np.abs(np.exp(-1j * np.outer(theta, np.arange(impulse.size))) @ impulse)
    below = np.nonzero(gain < 1 / np.sqrt(2))[0]
    if below.size == 0:
        return 0.5
    k = below[0]
    if k == 0:
        raise ModelError("the loop has no gain at low frequency")
    # interpolate the crossing
    fraction = (gain[k - 1] - 1 / np.sqrt(2)) / (gain[k - 1] - gain[k])
    return float((theta[k - 1] + fraction * (theta[k] - theta[k - 1])) / (2 * np.pi))


def exact_bandwidth(a):
    """-3 dB frequency over fref of the first-order sampled loop a z^-1 / (1 - (1 - a) z^-1)."""
    c = (1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a))
    return float(np.arccos(np.clip(c, -1, 1)) / (2 * np.pi))


# both loops together

def pair_matrix(a, b):
    """Loop matrix of the main loop (gain a) and the duty loop (gain b), a reference cycle.

    The controls are the change u of the line's 8d and v of the trimmed cell's d_t. Both
    move the rising edge, so u moves the phase error by u and the high time by -u/2, and
    v moves them by v and -v. Each cycle the controls step by -K times their own change.
    """
    return np.array([[a, a], [b / 2, b]], dtype=float)


def _check_pair(a, b):
    if not (np.isfinite(a) and np.isfinite(b)) or a <= 0 or b < 0:
        raise ModelError(f"loop gains a = {a} and b = {b} must be finite, a positive and b not negative")
    # with b = 0 the trimmed cell's mode stands still and drops out of the response
    modes = np.linalg.eigvals(pair_matrix(a, b))
    if np.any(np.abs(1 - modes[np.abs(modes) > 1e-12]) >= 1):
        raise ModelError(f"the loops are unstable at a = {a:.4f}, b = {b:.4f}")


def pair_response(a, b, theta):
    """Transfer from the period to the feedback delay at theta, in rad a reference cycle.

    With w = z - 1 the sampled pair gives
    H = (w (a + b/2) + a b/2) / (w^2 + (a + b) w + a b/2), which is a / (z - 1 + a) for b = 0.
    """
    w = np.exp(1j * np.asarray(theta, dtype=float)) - 1
    return (w * (a + b / 2) + a * b / 2) / (w * w + (a + b) * w + a * b / 2)


def pair_bandwidth(a, b):
    """-3 dB frequency over fref of the pair, the last point where |H| falls through 1/sqrt(2)."""
    _check_pair(a, b)
    theta = np.linspace(1e-6, np.pi, 20001)
    above = np.nonzero(np.abs(pair_response(a, b, theta)) >= 1 / np.sqrt(2))[0]
    if above.size == 0:
        raise ModelError(f"the pair has no gain at low frequency (a = {a}, b = {b})")
    k = above[-1]
    if k == theta.size - 1:
        return 0.5
    crossing = brentq(lambda t: abs(pair_response(a, b, t)) - 1 / np.sqrt(2), theta[k], theta[k + 1], xtol=1e-12)
    return float(crossing / (2 * np.pi))


def pair_time_constants(a, b):
    """Time constants in reference cycles of the pair's fast and slow modes.

    A mode decays by 1 - lambda a cycle, lambda being an eigenvalue of the loop matrix.
    With a well above b the slow one is about 2/b cycles.
    """
    _check_pair(a, b)
    if b == 0:
        return float(-1 / np.log(1 - a)), float("inf")
    trace, det = a + b, a * b / 2
    root = np.sqrt(trace * trace - 4 * det)
    fast, slow = (trace + root) / 2, (trace - root) / 2
    return float(-1 / np.log(abs(1 - fast))), float(-1 / np.log(1 - slow))


def trim_gain(params, vc1, step=1e-3):
    """K_t = -d(d_t)/d(vc1) in s/V, the slope of the model's own trim curve at vc1."""
    low, high = params.trim_vc1[0], params.trim_vc1[-1]
    below, above = max(vc1 - step, low), min(vc1 + step, high)
    return float((params.trim(below) - params.trim(above)) / (above - below))


def duty_gain(params, band, fref, vc1=None):
    """b = K_t (I_source + I_sink) / C1, the duty loop's own gain a cycle, at vc1 or at its
    rest point in band at fref.

    A high time longer than T/2 by e moves vc1 by -(I_source + I_sink) e / C1 and d_t by
    b e, which is 2 K_t I_dp / C1 for a balanced pump.
    """
    if vc1 is None:
        vc1, _ = duty_rest(params, band, fref)
    source, sink = params.duty_pump(fref, vc1)
    return trim_gain(params, vc1) * (source + sink) / params.dpump_cap


def lock_points(params, frequencies=FREQUENCIES):
    """(fref, band, vc1) for every lock point that the search can choose: the searched band
    with vc1 at vmid (before the duty loop runs) and at its rest point."""
    points = []
    for fref in frequencies:
        band = search_band(params, 1.0 / fref)
        if band is None:
            raise ModelError(f"no band passes the search at {fref / 1e6:.0f} MHz")
        points.append((float(fref), band, params.vmid))
        points.append((float(fref), band, duty_rest(params, band, fref)[0]))
    return points


def lock_gains(params, frequencies=FREQUENCIES):
    """(fref, band, vc1, a, b) at every lock point, once for each pump direction."""
    found = []
    for fref, band, vc1 in lock_points(params, frequencies):
        vctrl = lock_vctrl(params, band, 1 / fref, vc1)
        if vctrl is None:
            raise ModelError(f"band {band} has no lock point at {fref / 1e6:.1f} MHz with vc1 = {vc1:.3f} V")
        b = duty_gain(params, band, fref, vc1)
        found += [(fref, band, vc1, params.loop_gain(band, vctrl, up), b) for up in (True, False)]
    return found


def bandwidth_ratio(params, frequencies=FREQUENCIES):
    """Highest -3 dB bandwidth over fref of both loops together, over lock points and pump
    directions."""
    return max(pair_bandwidth(a, b) for _, _, _, a, b in lock_gains(params, frequencies))


def slow_time_constant(params, frequencies=FREQUENCIES):
    """Longest slow-mode time constant of the pair in reference cycles, over lock points and
    pump directions."""
    return max(pair_time_constants(a, b)[1] for _, _, _, a, b in lock_gains(params, frequencies))


def duty_settling_cycles(params, fref, tolerance=0.002, limit=5000):
    """Cycles in lock until the output duty comes within tolerance of its rest point for good,
    with the duty loop started from vmid and the main loop running."""
    band = search_band(params, 1.0 / fref)
    if band is None:
        raise ModelError(f"no band passes the search at {fref / 1e6:.0f} MHz")
    core, controls = locked_core(params, fref, band, vc1=params.vmid)
    _, rest = duty_rest(params, band, fref)
    last_outside = 0
    for cycle in range(1, limit + 1):
        core.cycle(controls)
        if abs(core.duty - rest) > tolerance:
            last_outside = cycle
    if last_outside == limit:
        raise ModelError(f"the duty at {fref / 1e6:.0f} MHz is {core.duty * 100:.2f}% after {limit} cycles "
                         f"against its rest point of {rest * 100:.2f}%")
    return last_outside


def settled_duty(params, fref, duty_in=0.6, cycles=40000):
    """Output duty after the duty loop has run from vmid for a number of cycles in lock.
    It must agree with the rest point of duty_rest, or the loop has not settled."""
    band = search_band(params, 1.0 / fref)
    if band is None:
        raise ModelError(f"no band passes the search at {fref / 1e6:.0f} MHz")
    core, controls = locked_core(params, fref, band, duty_in, vc1=params.vmid)
    for _ in range(cycles):
        core.cycle(controls)
    _, rest = duty_rest(params, band, fref)
    if abs(core.duty - rest) > 1e-3:
        raise ModelError(f"the duty at {fref / 1e6:.0f} MHz is {core.duty * 100:.2f}% after {cycles} cycles "
                         f"and its rest point {rest * 100:.2f}%")
    return core.duty


def duty_error_pct(params, frequencies=(300e6, 600e6), duties=(0.6,)):
    """Worst corrected duty error in % over the given frequencies and input duties."""
    return max(abs(settled_duty(params, fref, duty) - 0.5) * 100 for fref in frequencies for duty in duties)


def worst_lock_cycles(params, frequencies=FREQUENCIES, duties=DUTIES, limit=2000):
    """Worst cold-start lock time in reference cycles; a case that never locks counts as limit."""
    worst = 0
    for fref in frequencies:
        for duty in duties:
            cycles = lock_cycles(params, fref, duty, limit)
            worst = max(worst, limit if cycles is None else cycles)
    return worst
