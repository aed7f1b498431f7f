"""Lock points, step responses and the figures of the model rows."""

import numpy as np
from scipy.optimize import brentq

from .core import Core
from .sequence import lock_cycles

LOCKED = {"preset": False, "cp_en": True, "sel_corr": True, "out_en": True, "pwcl_en": True,
          "arm": True, "missing_clr": False}
FREQUENCIES = np.linspace(300e6, 600e6, 13)
DUTIES = (0.3, 0.6)


class ModelError(RuntimeError):
    pass


def search_band(params, period):
    """The band that the search keeps: the slowest whose loop delay at vsearch is below T, or None."""
    chosen = None
    for band in range(8):
        if params.feedback_delay(band, params.vsearch, params.vmid) < period:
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


def bandwidth_ratio(params, frequencies=FREQUENCIES, step_fraction=0.002):
    """Highest -3 dB bandwidth over fref across lock points, from steps of both signs. Each
    response runs long enough to settle at the lowest pump current of that lock point."""
    worst = 0.0
    for fref, band, vc1 in lock_points(params, frequencies):
        vctrl = lock_vctrl(params, band, 1 / fref, vc1)
        gain = min(params.loop_gain(band, vctrl, up) for up in (True, False)) if vctrl is not None else 0.0
        # the duty loop's coupling leaves a tail of about a thousand cycles
        cycles = int(min(20000, max(4000, 10 / max(gain, 1e-4))))
        for sign in (1, -1):
            errors = period_step_response(params, fref, band, sign * step_fraction, cycles, vc1=vc1)
            worst = max(worst, bandwidth_from_response(errors, sign * step_fraction / fref))
    return worst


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
