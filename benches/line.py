#!/usr/bin/env python3
"""Line bench: whole feedback delay of the line, pgen and htd replica, over vctrl for every band."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = range(8)
POINTS = 6
EDGES_PER_POINT = 4
SETTLING_EDGES = 2
WINDOW_MARGIN = 0.35
SHRINK = 60e-12
TARGETS_MHZ = (300, 600)

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"undefined parameter|too (few|many) parameters for subcircuit", re.I | re.M)


def input_period(band):
    # The slowest feedback delay of the band at the slow corner must stay under
    # 0.9 of it, so every edge has left the line before the next vctrl step.
    return 4.5e-9 + 1.0e-9 * band


def vctrl_points(vdd):
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, POINTS)


def deck(band, vdd, paths):
    period = input_period(band)
    window = EDGES_PER_POINT * period
    points = vctrl_points(vdd)

    # vctrl starts at the slow end and steps up. The starve mirrors settle slowly
    # at low current, so the slowest point must start from the operating point.
    pwl = [f"0 {points[0]:.4f}"]
    for index, level in enumerate(points[1:], start=1):
        start = index * window
        pwl.append(f"{start - 20e-12:.5e} {points[index - 1]:.4f} {start:.5e} {level:.4f}")
    stop = POINTS * window + period
    bits = [(band >> bit) & 1 for bit in range(3)]

    return f"""line bench, band {band}
.include {paths['header']}
.include {paths['netlist']}
.include {paths['vcdl']}
.include {paths['cells']}

vdd vdd 0 {{vdd}}
vvc1 vc1 0 {{vdd/2}}
vfrc force 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
vctl vctrl 0 pwl({' '.join(pwl)})
vb0 b0 0 {bits[0] * vdd}
vb1 b1 0 {bits[1] * vdd}
vb2 b2 0 {bits[2] * vdd}

* input through a kit buffer
vsrc srcv 0 pulse(0 {{vdd}} {0.1 * period:.5e} 50p 50p {0.5 * period - 50e-12:.5e} {period:.5e})
rsrc srcv src 200
xdrv in src vdd 0 sg13g2_buf_2

xline in t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd 0 vcdl

* pulse generators on tap 4 and after both trimmed cells, the pwcl one as load
xpgen4 t4 p4 vdd 0 pgen
xpgen8 tc p8 vdd 0 pgen
xpgenr tr p8r vdd 0 pgen

* replica htd, set path into gmux input 0, and the pwcl htd as load; force
* clears both at the start, as preset does in the loop
xhtdr p8r p4 force vctrl b0 b1 b2 fb vdd 0 htd
xhtdm p8 p4 force vctrl b0 b1 b2 corr vdd 0 htd
xgmuxload fbl fb vdd 0 sg13g2_inv_1
Cwp4 p4 0 8f
Cwp8 p8 0 4f
Cwp8r p8r 0 4f
Cwfb fb 0 8f
Cwcorr corr 0 10f

.control
tran 20p {stop:.5e}
set wr_singlescale
set wr_vecnames
wrdata {paths['data']} v(in) v(fb) v(vctrl)
.endc
.end
"""


def run(band, vdd, paths):
    folder = paths["folder"]
    own = dict(paths, data=folder / f"band{band}.dat")
    source = folder / f"band{band}.sp"
    source.write_text(deck(band, vdd, own))
    log = folder / f"band{band}.log"
    if own["data"].exists():
        own["data"].unlink()
    result = subprocess.run(["ngspice", "-b", str(source)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"band {band}: ngspice exited with {result.returncode}, see {log}")
    found = ERROR.search(result.stdout + result.stderr)
    if found:
        raise RuntimeError(f"band {band}: {found.group(0).strip()} in {log}")
    return feedback_delays(own["data"], band, vdd)


def pump_deck(vdd, paths, direction):
    """The main pump alone, fed by the bias leaf, sourcing (up) or sinking (down) into its own cap."""
    up, dn = (vdd, 0) if direction == "up" else (0, vdd)
    start = 0.45 if direction == "up" else vdd - 0.45
    return f"""pump slew, {direction}
.include {paths['header']}
.include {paths['netlist']}

vdd vdd 0 {{vdd}}
vup up 0 {up}
vupb upb 0 {vdd - up}
vdn dn 0 {dn}
vdnb dnb 0 {vdd - dn}
vpre preset 0 0
vcpen cp_en 0 {{vdd}}
xbias icp idp vpreset vmid vdd 0 bias
xcp up upb dn dnb icp preset cp_en vpreset vctrl vdd 0 cp
Ridp idp vdd 60k
.ic v(vctrl)={start}

.control
tran 20p 12n
meas tran v1 find v(vctrl) at=2n
meas tran v2 find v(vctrl) at=10n
let slew = (v2 - v1) / 8e-9
echo "slew = $&slew"
.endc
.end
"""


def pump_slew(vdd, paths, direction):
    """dvctrl/dt of the pump in V/s, the Icp/C that sets the loop gain."""
    folder = paths["folder"]
    source = folder / f"pump_{direction}.sp"
    source.write_text(pump_deck(vdd, paths, direction))
    result = subprocess.run(["ngspice", "-b", str(source)], cwd=folder, capture_output=True, text=True)
    (folder / f"pump_{direction}.log").write_text(result.stdout + result.stderr)
    found = re.search(r"(?m)^slew = (\S+)", result.stdout)
    if result.returncode != 0 or ERROR.search(result.stdout + result.stderr) or not found:
        raise RuntimeError(f"pump {direction}: no slew, see pump_{direction}.log")
    return abs(float(found[1]))


def feedback_delays(path, band, vdd):
    """Delay from a rising line input to the next rising htd output, one value per vctrl point."""
    trace = measure.read_wrdata(path, ["v(in)", "v(fb)"])
    launches = measure.crossings(trace["time"], trace["v(in)"], vdd / 2, "rise")
    launches = launches[launches < POINTS * EDGES_PER_POINT * input_period(band)]
    arrivals = measure.crossings(trace["time"], trace["v(fb)"], vdd / 2, "rise")
    period = input_period(band)
    expected = POINTS * EDGES_PER_POINT
    if launches.size != expected:
        raise ValueError(f"band {band}: {launches.size} input edges, expected {expected}")

    delays = []
    for point in range(POINTS):
        # The starve nodes take two edges to settle after a vctrl step (and
        # after the operating point), so those edges are not used.
        taken = []
        for launch in launches[point * EDGES_PER_POINT + SETTLING_EDGES:(point + 1) * EDGES_PER_POINT]:
            later = arrivals[arrivals > launch]
            if later.size == 0 or later[0] - launch > 0.9 * period:
                raise ValueError(f"band {band}: no feedback edge within {0.9 * period:.3e} s of the input at {launch:.4e} s")
            taken.append(later[0] - launch)
        if abs(taken[0] - taken[-1]) > 5e-12:
            raise ValueError(f"band {band}: edges of one vctrl point differ by {abs(taken[0] - taken[-1]):.3e} s")
        delays.append(float(np.mean(taken)))
    return np.array(delays)


def locked_interval(ranges):
    """Contiguous interval of lockable periods that holds the shortest one, from raw (tmin, tmax) ranges."""
    shrunk = sorted((low + SHRINK, high - SHRINK) for low, high in ranges if high - low > 2 * SHRINK)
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


def lock_point(points, delays, period):
    """vctrl and slope dT/dvctrl (s/V) where a cubic fit of T(vctrl) meets period, or None outside the window."""
    if not min(delays) <= period <= max(delays):
        return None
    fit = np.polyfit(points, delays, 3)
    roots = np.roots(np.polysub(fit, [period]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and min(points) - 1e-3 <= r.real <= max(points) + 1e-3]
    if len(real) != 1:
        raise ValueError(f"T(vctrl) is not monotonic near {period:.3e} s")
    return real[0], float(np.polyval(np.polyder(fit), real[0]))


def plot(path, points, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, delays in curves.items():
        axes.plot(points, delays * 1e9, marker="o", markersize=3, label=f"band {band}")
    for mhz in TARGETS_MHZ:
        axes.axhline(1e3 / mhz, color="grey", linestyle="--", linewidth=1)
        axes.text(points.min(), 1e3 / mhz, f" {mhz} MHz", va="bottom", fontsize=8, color="grey")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("feedback delay T (ns)")
    axes.set_title(f"Line tuning, {os.environ.get('SIGNOFF_CORNER', '')} corner, vc1 = vdd/2", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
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

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {band: pool.submit(run, band, vdd, paths) for band in BANDS}
        curves = {band: job.result() for band, job in jobs.items()}

    points = vctrl_points(vdd)
    ranges = [(float(curves[band].min()), float(curves[band].max())) for band in BANDS]

    # figures
    low, high = locked_interval(ranges)
    print(f"fmax_mhz = {1e-6 / low:.2f}")
    print(f"fmin_mhz = {1e-6 / high:.2f}")
    print(f"overlap_pct = {least_overlap(ranges):.2f}")

    # loop gain a = Icp Kdl / C a cycle, with the weaker pump direction and the stronger
    slews = [pump_slew(vdd, paths, direction) for direction in ("up", "down")]
    print(f"pump_slew_up_vus = {slews[0] * 1e-6:.4f}")
    print(f"pump_slew_down_vus = {slews[1] * 1e-6:.4f}")
    gains = []

    # T falls as vctrl rises, so the gain is printed as a magnitude
    middle = vdd / 2
    for band in BANDS:
        tmin, tmax = ranges[band]
        fit = np.polyfit(points, curves[band], 3)
        print(f"tmin_b{band}_ns = {tmin * 1e9:.4f}")
        print(f"tmax_b{band}_ns = {tmax * 1e9:.4f}")
        print(f"kdl_b{band}_nsv = {abs(np.polyval(np.polyder(fit), middle)) * 1e9:.4f}")
        for mhz in TARGETS_MHZ:
            found = lock_point(points, curves[band], 1e-6 / mhz)
            if found and tmin + SHRINK <= 1e-6 / mhz <= tmax - SHRINK:
                print(f"vlock{mhz}_b{band}_v = {found[0]:.4f}")
                print(f"kdl{mhz}_b{band}_nsv = {abs(found[1]) * 1e9:.4f}")
                gains.append(abs(found[1]))
                print(f"gain{mhz}_b{band} = {abs(found[1]) * max(slews):.4f}")

    if gains:
        print(f"gain_max = {max(gains) * max(slews):.4f}")
        print(f"gain_min = {min(gains) * min(slews):.4f}")

    plot(folder / "line_tuning.png", points, curves)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
