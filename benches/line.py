#!/usr/bin/env python3
"""Line bench: whole feedback delay over vctrl for every band, the band plan and the loop gain."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = range(8)
POINTS = 8
EDGES_PER_POINT = 4
SETTLING_EDGES = 2
LEAD_EDGES = 2
TOP_PERIOD = 0.55
WINDOW_MARGIN = 0.35
SHRINK_FLOOR = 60e-12
DRIFT = 20e-12
TARGETS_MHZ = (300, 600)
TABLE_MHZ = (300, 450, 600)
SEARCH_STEP_MHZ = 5
SHORTEST_PERIOD = 1.5e-9
PUMP_START = 1.5e-9
PUMP_STOP = 4.5e-9

# input period scale against the slow corner, where the line is slowest
PERIOD_SCALE = {"slow": 1.0, "typ": 0.75, "fast": 0.55}

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"undefined parameter|too (few|many) parameters for subcircuit", re.I | re.M)


def input_period(band, corner=None):
    # The longest feedback delay, at the slow end of the window, ends 0.4 ns before the next clear
    corner = corner or os.environ.get("SIGNOFF_CORNER", "slow")
    return (3.8e-9 + 1.7e-9 * band) * PERIOD_SCALE.get(corner, 1.0)


def schedule(band, corner=None):
    """Start time, period and edge count of every vctrl point. The line is about twice
    as fast at the top of the window as at the bottom, so the period shrinks as vctrl
    rises. The first point starts from the operating point and gets extra edges."""
    longest = input_period(band, corner)
    # the clear before each edge must come after the set pulse, even on band 0 at fast
    periods = np.maximum(longest * np.linspace(1.0, TOP_PERIOD, POINTS), SHORTEST_PERIOD)
    counts = np.full(POINTS, EDGES_PER_POINT)
    counts[0] += LEAD_EDGES
    starts = np.concatenate(([0.0], np.cumsum(counts * periods)[:-1]))
    return starts, periods, counts


def vctrl_points(vdd):
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, POINTS)


def defines(path, cell):
    return re.search(rf"(?im)^\.subckt\s+{cell}\s", Path(path).read_text()) is not None


def gate_lines(paths):
    """The line gate of start_ctl, or the same kit gate where start_ctl is not in the netlist."""
    if defines(paths["netlist"], "start_ctl"):
        # start_ctl is released once; the per-edge force clears only the detectors
        return ["vpre pre 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)",
                "xstart in in fbm t4 pre ref_g line_g fb_g early vdd 0 start_ctl",
                "Cwt4s t4 0 5f"]
    return ["xgate line_g in vdd vdd 0 sg13g2_and2_2"]


def tap_loads():
    """The line's taps loaded as in the core: set pulses after both trimmed cells, and tap 4
    resetting both detectors through a short stub, as in pwcl. The replica detector's output fb
    drives gmux input 0; the detectors' preset is the net force."""
    return ["Rwp4 t4 p4 10",
            "xpgen8 tc p8 vdd 0 pgen",
            "xpgenr tr p8r vdd 0 pgen",
            "xhtdr p8r p4 force vctrl b0 b1 b2 fb vdd 0 htd",
            "xhtdm p8 p4 force vctrl b0 b1 b2 corr vdd 0 htd",
            "xgmuxload fbm fb vdd 0 sg13g2_inv_1",
            "Cwp4 p4 0 3f", "Cwp8 p8 0 4f", "Cwp8r p8r 0 4f", "Cwfb fb 0 12f", "Cwcorr corr 0 10f"]


def deck(band, vdd, paths):
    starts, periods, counts = schedule(band)
    points = vctrl_points(vdd)

    # vctrl starts at the slow end and steps up. The starve mirrors settle slowly
    # at low current, so the slowest point must start from the operating point.
    pwl = [f"0 {points[0]:.4f}"]
    for index, level in enumerate(points[1:], start=1):
        start = starts[index]
        pwl.append(f"{start - 20e-12:.5e} {points[index - 1]:.4f} {start:.5e} {level:.4f}")
    edges, clears = ["0 0"], ["0 {vdd}", "0.3n {vdd}", "0.35n 0"]
    for start, period, count in zip(starts, periods, counts):
        for edge in range(count):
            rise = start + (edge + 0.1) * period
            edges.append(f"{rise:.5e} 0 {rise + 50e-12:.5e} {{vdd}} {rise + period / 2:.5e} {{vdd}} "
                         f"{rise + period / 2 + 50e-12:.5e} 0")
            # Clear both detectors before each edge, as the loop's own reset does in lock.
            # Open, the tap 4 reset of an edge falls inside the hold-off of the set before
            # it whenever the trimmed cell at vmid is shorter than at its duty point.
            if rise > 1e-9:
                end = rise - 0.03 * period - 30e-12
                clears.append(f"{end - 360e-12:.5e} 0 {end - 330e-12:.5e} {{vdd}} {end - 30e-12:.5e} {{vdd}} {end:.5e} 0")
    stop = starts[-1] + counts[-1] * periods[-1] + periods[-1]
    bits = [(band >> bit) & 1 for bit in range(3)]
    vc1 = paths.get("vmid", vdd / 2)
    gate = "\n".join(gate_lines(paths))
    loads = "\n".join(tap_loads())

    return f"""line bench, band {band}
.include {paths['header']}
.include {paths['netlist']}
.include {paths['vcdl']}
.include {paths['cells']}

vdd vdd 0 {{vdd}}
vvc1 vc1 0 {vc1:.4f}
vfrc force 0 pwl({' '.join(clears)})
vctl vctrl 0 pwl({' '.join(pwl)})
vb0 b0 0 {bits[0] * vdd}
vb1 b1 0 {bits[1] * vdd}
vb2 b2 0 {bits[2] * vdd}

* input through a kit buffer into the line gate
vsrc srcv 0 pwl({' '.join(edges)})
rsrc srcv src 200
xdrv in src vdd 0 sg13g2_buf_2
{gate}
Cwgate line_g 0 4f

xline line_g t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd 0 vcdl

* the taps loaded as in the core
{loads}

.control
tran 20p {stop:.5e}
set wr_singlescale
set wr_vecnames
wrdata {paths['data']} v(in) v(fb) v(vctrl)
.endc
.end
"""


def ngspice(source, log):
    result = subprocess.run(["ngspice", "-b", str(source)], cwd=source.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log}")
    found = ERROR.search(result.stdout + result.stderr)
    if found:
        raise RuntimeError(f"{found.group(0).strip()} in {log}")
    return result.stdout


def run(band, vdd, paths):
    folder = paths["folder"]
    own = dict(paths, data=folder / f"band{band}.dat")
    source = folder / f"band{band}.sp"
    source.write_text(deck(band, vdd, own))
    if own["data"].exists():
        own["data"].unlink()
    try:
        ngspice(source, folder / f"band{band}.log")
    except RuntimeError as error:
        raise RuntimeError(f"band {band}: {error}") from None
    return feedback_delays(own["data"], band, vdd)


def feedback_delays(path, band, vdd):
    """Delay from a rising line input to the next rising htd output, one value per vctrl point."""
    trace = measure.read_wrdata(path, ["v(in)", "v(fb)"])
    starts, periods, counts = schedule(band)
    launches = measure.crossings(trace["time"], trace["v(in)"], vdd / 2, "rise")
    launches = launches[launches < starts[-1] + counts[-1] * periods[-1]]
    arrivals = measure.crossings(trace["time"], trace["v(fb)"], vdd / 2, "rise")
    expected = int(counts.sum())
    if launches.size != expected:
        raise ValueError(f"band {band}: {launches.size} input edges, expected {expected}")
    ends = np.cumsum(counts)

    delays = []
    for point, period in enumerate(periods):
        # The starve nodes take two edges to settle after a vctrl step, so
        # those edges are not used.
        taken = []
        for launch in launches[ends[point] - EDGES_PER_POINT + SETTLING_EDGES:ends[point]]:
            later = arrivals[arrivals > launch]
            if later.size == 0 or later[0] - launch > 0.9 * period:
                raise ValueError(f"band {band}: no feedback edge within {0.9 * period:.3e} s of the input at {launch:.4e} s")
            taken.append(later[0] - launch)
        if abs(taken[0] - taken[-1]) > max(5e-12, 0.005 * taken[-1]):
            raise ValueError(f"band {band}: edges of one vctrl point differ by {abs(taken[0] - taken[-1]):.3e} s")
        delays.append(float(np.mean(taken)))
    return np.array(delays)


# pump and bias

def pump_deck(vdd, paths):
    """Bias and pump for every band, each into its own vctrl, sourcing then sinking.

    vctrl carries the wires of dll_core, vcdl and pwcl and the gates of one line.
    """
    lines = [f"pump slew by band",
             f".include {paths['header']}",
             f".include {paths['netlist']}",
             f".include {paths['vcdl']}",
             f".include {paths['cells']}",
             "",
             f"vdd vdd 0 {vdd}",
             # sinking first, from vsearch, then sourcing back, so vctrl stays in the window
             f"vdn_s dn_s 0 pwl(0 0 0.5n 0 0.55n {vdd} 5n {vdd} 5.05n 0)",
             f"vup_s up_s 0 pwl(0 0 10.5n 0 10.55n {vdd} 15n {vdd} 15.05n 0)",
             "xbu up up_s vdd 0 sg13g2_buf_2",
             "xiu upb up vdd 0 sg13g2_inv_2",
             "xbd dn dn_s vdd 0 sg13g2_buf_2",
             "xid dnb dn vdd 0 sg13g2_inv_2",
             f"vhigh high 0 {vdd}",
             f"vpst pst 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)",
             f"vsrch srch 0 pwl(0 0 0.2n 0 0.25n {vdd})"]
    for band in BANDS:
        bits = [f"b{bit}_{band}" for bit in range(3)]
        for bit, net in enumerate(bits):
            lines.append(f"v{net} {net} 0 {vdd if band >> bit & 1 else 0}")
        lines += [
            f"xbias{band} icp{band} idp{band} vpreset{band} vsearch{band} vmid{band} vdd 0 bias",
            f"ridp{band} idp{band} vdd 60k",
            # cp_en starts low so vctrl starts at vsearch, then the pump runs
            f"xcp{band} up upb dn dnb icp{band} 0 srch vpreset{band} vsearch{band} {' '.join(bits)} vc{band} vdd 0 cp",
            f"Cwv{band} vc{band} 0 47f",
            f"xline{band} 0 t4_{band} t8_{band} tc_{band} tr_{band} vc{band} vmid{band} {' '.join(bits)} vdd 0 vcdl",
        ]
    control = [".control", "tran 20p 15n"]
    span = PUMP_STOP - PUMP_START
    for band in BANDS:
        control += [
            f"meas tran d1_{band} find v(vc{band}) at={PUMP_START:.4e}",
            f"meas tran d2_{band} find v(vc{band}) at={PUMP_STOP:.4e}",
            f"meas tran u1_{band} find v(vc{band}) at={PUMP_START + 10e-9:.4e}",
            f"meas tran u2_{band} find v(vc{band}) at={PUMP_STOP + 10e-9:.4e}",
            f"let up_{band} = (u2_{band} - u1_{band}) / {span:.4e}",
            f"let down_{band} = (d1_{band} - d2_{band}) / {span:.4e}",
            f'echo "up_{band} = $&up_{band}"',
            f'echo "down_{band} = $&down_{band}"',
        ]
    control += ["meas tran vs find v(vsearch0) at=0.2n", "meas tran vp find v(vpreset0) at=0.2n",
                "meas tran vm find v(vmid0) at=0.2n",
                'echo "vsearch = $&vs"', 'echo "vpreset = $&vp"', 'echo "vmid = $&vm"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def pump_figures(text):
    """Slews (V/s) by band and direction and the bias levels, from the pump deck's log."""
    values = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))
    wanted = [f"{direction}_{band}" for direction in ("up", "down") for band in BANDS] + ["vsearch", "vpreset", "vmid"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ValueError(f"pump deck printed no {', '.join(missing)}")
    slews = {direction: np.array([values[f"{direction}_{band}"] for band in BANDS]) for direction in ("up", "down")}
    if any(np.any(slews[direction] <= 0) for direction in slews):
        raise ValueError("a pump slew is zero or has the wrong sign")
    return slews, {name: values[name] for name in ("vsearch", "vpreset", "vmid")}


def measure_pump(vdd, paths):
    folder = paths["folder"]
    source = folder / "pump.sp"
    source.write_text(pump_deck(vdd, paths))
    return pump_figures(ngspice(source, folder / "pump.log"))


def shared_delays(vdd):
    """Feedback delays of every band and the trimmed cell's move, from the block record that the
    model and loop benches share, so that the line is swept once a corner."""
    from blocks import BenchError, shared_blocks
    from tcell import trim_figures
    env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd", "corner")}
    try:
        record, _ = shared_blocks(env)
        delays = np.array(record["line"]["delay"], dtype=float)
        if not np.allclose(record["line"]["vctrl"], vctrl_points(vdd), atol=1e-6) or delays.shape != (len(BANDS), POINTS):
            raise ValueError("the block record's line table is not the line bench's grid")
        trim = record["trim"]
        move = trim_figures(trim["vc1"], trim["delay"], vdd, record["paths"]["duty_point"])["move"]
    except (BenchError, KeyError, TypeError) as error:
        raise RuntimeError(f"block record: {error}") from None
    if not np.isfinite(move):
        raise ValueError("the trimmed cell's move is not a number")
    return delays, float(move)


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    paths = {
        "folder": folder,
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "vcdl": Path("spice/vcdl.sp").resolve(),
        "cells": KIT_CELLS,
    }
    for key in ("header", "netlist", "vcdl", "cells"):
        if not paths[key].is_file():
            raise SystemExit(f"line bench: {paths[key]} is missing")

    slews, levels = measure_pump(vdd, paths)
    delays, move = shared_delays(vdd)
    cut = shrink(move)

    points = vctrl_points(vdd)
    window = (float(points[0]), float(points[-1]))
    curves = [tuning(points, values) for values in delays]
    ranges = [(float(values.min()), float(values.max())) for values in delays]

    # band plan
    low, high = locked_interval(ranges, cut)
    fmax, fmin = 1e-6 / low, 1e-6 / high
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"fmin_mhz = {fmin:.2f}")
    print(f"overlap_pct = {least_overlap(ranges):.2f}")
    print(f"fmax_margin_pct = {100 * (fmax / 600 - 1):.2f}")
    print(f"fmin_margin_pct = {100 * (1 - fmin / 300):.2f}")
    print(f"trim_move_ps = {move * 1e12:.2f}")
    print(f"shrink_ps = {cut * 1e12:.2f}")
    print(f"vsearch_v = {levels['vsearch']:.4f}")
    print(f"vpreset_v = {levels['vpreset']:.4f}")
    for band in BANDS:
        print(f"tmin_b{band}_ns = {ranges[band][0] * 1e9:.4f}")
        print(f"tmax_b{band}_ns = {ranges[band][1] * 1e9:.4f}")
        print(f"slew_up_b{band}_vus = {slews['up'][band] * 1e-6:.4f}")
        print(f"slew_down_b{band}_vus = {slews['down'][band] * 1e-6:.4f}")
    for band in range(1, 8):
        print(f"step_b{band} = {float(curves[band](levels['vsearch']) / curves[band - 1](levels['vsearch'])):.4f}")

    # lock points that the search can choose, 300 to 600 MHz, before and after the duty trim
    frequencies = np.arange(300, 600 + SEARCH_STEP_MHZ / 2, SEARCH_STEP_MHZ) * 1e6
    found, missed = lock_points(curves, window, levels["vsearch"], (0.0, move), frequencies)
    print(f"search_misses = {len(missed)}")
    for frequency, band, shift in missed:
        print(f"line bench: {frequency * 1e-6:.0f} MHz, trim shift {shift * 1e12:.0f} ps, has no lock point "
              f"(band {band})", file=sys.stderr)
    if not found:
        raise ValueError("the search finds no lock point from 300 to 600 MHz")

    # loop gain a = Icp Kdl / C a cycle, with the weaker and the stronger pump direction
    weak = np.minimum(slews["up"], slews["down"])
    strong = np.maximum(slews["up"], slews["down"])
    gains_low = [kdl(curves[band], vctrl) * weak[band] for _, band, vctrl, _ in found]
    gains_high = [kdl(curves[band], vctrl) * strong[band] for _, band, vctrl, _ in found]
    print(f"gain_min = {min(gains_low):.4f}")
    print(f"gain_max = {max(gains_high):.4f}")

    ratios = []
    for band in BANDS:
        used = [vctrl for _, each, vctrl, _ in found if each == band]
        if used:
            ratio = kdl_ratio(curves[band], min(used), max(used))
            ratios.append(ratio)
            print(f"kdl_ratio_b{band} = {ratio:.3f}")
            print(f"span_b{band}_v = {max(used) - min(used):.4f}")
    print(f"kdl_ratio_max = {max(ratios):.3f}")

    for mhz in TABLE_MHZ:
        for frequency, band, vctrl, shift in found:
            if shift == 0 and abs(frequency - mhz * 1e6) < 1:
                print(f"band_{mhz} = {band}")
                print(f"vlock_{mhz}_v = {vctrl:.4f}")
                print(f"gain_{mhz} = {kdl(curves[band], vctrl) * 0.5 * (slews['up'][band] + slews['down'][band]):.4f}")

    plot(folder / "line_tuning.png", points, np.array(delays), levels["vsearch"], corner)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
