"""Writes model/corners.json: "collect" takes the model bench's records from build/model, "estimate" a first guess."""

import datetime
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from .params import CORNERS, TABLE, ParameterError, by_frequency

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/model"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "model", "benches", "xschem", "spice"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def estimate_corner(scale, vdd):
    """A first guess from the plan's budgets, scaled by gate delay: bands 1.25 apart, each
    spanning 1.5 over the window, Icp scaled with band so that a stays near 0.1. The duty
    pump's figures come from one typical-corner run of the model bench's deck."""
    window = (0.35, vdd - 0.35)
    vctrl = np.linspace(window[0], window[1], 6)
    fixed = 280e-12 * scale
    fast = 100e-12 * scale
    span = (window[1] - vctrl) / (window[1] - window[0])
    delay = [fixed + 8 * fast * 1.25 ** band * 1.5 ** span for band in range(8)]
    cap = 0.6e-12
    kdl_mid = 8 * fast * np.log(1.5) / (window[1] - window[0]) * 1.5 ** 0.5
    icp0 = 0.1 * cap / kdl_mid
    compliance = 1 - 0.15 * np.abs(vctrl - vdd / 2) / (vdd / 2 - 0.35)
    up = [list(icp0 / 1.25 ** band * compliance) for band in range(8)]
    down = [list(icp0 / 1.25 ** band * compliance * 1.03) for band in range(8)]
    vc1 = list(np.linspace(window[0], window[1], 5))
    trim = [140e-12 * scale, 110e-12 * scale, 90e-12 * scale, 78e-12 * scale, 70e-12 * scale]
    paths = {"g": 35e-12 * scale, "p": 150e-12 * scale, "q": 110e-12 * scale, "duty_point": 85e-12 * scale}
    points = [{"fref": fref, "duty_in": duty, "band": band, "vctrl": vdd / 2, "trim": {"vc1": vc1, "delay": trim},
               "paths": paths, "handoff_step": 5e-12} for fref, duty, band in ((600e6, 0.3, 2), (300e6, 0.6, 6))]
    return {
        "vdd": vdd, "vpreset": window[1], "vsearch": window[1] - 0.1, "vmid": vdd / 2, "window": list(window),
        "line": {"vctrl": list(vctrl), "delay": [list(row) for row in delay]},
        "pump": {"vctrl": list(vctrl), "up": up, "down": down, "cap": cap},
        "dpump": {"fref": [300e6, 600e6], "vc1": vc1,
                  "source": [[1.88e-6, 1.87e-6, 1.85e-6, 1.83e-6, 1.80e-6]] * 2,
                  "sink": [[1.74e-6, 1.80e-6, 1.85e-6, 1.90e-6, 1.95e-6]] * 2, "cap": 1.05e-12},
        "lock_points": points, "output_skew": 0.0, "lock_window": 0.125, "timeout_periods": 2,
        "run": {"source": "estimate"},
    }


def estimate():
    corners = {"typ": estimate_corner(1.0, 1.2), "slow": estimate_corner(1.35, 1.14), "fast": estimate_corner(0.75, 1.26)}
    return {
        "generated": "python3 -m model.table estimate",
        "commit": commit(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "estimate": True,
        "schematic": None,
        "note": ("First estimate from the plan's budgets, scaled by gate delay for slow and fast. The duty pump's "
                 "currents and capacitance are the only entries taken from a simulation (the model bench's duty pump "
                 "deck at the typical corner), and every corner uses them. Replace the whole table with make model-table."),
        "corners": corners,
    }


def collect(runs=RUNS, source=None):
    corners = {}
    for name in CORNERS:
        path = Path(runs) / f"{name}.json"
        try:
            record = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParameterError(f"{path} is missing; make model-table runs the model bench at every corner") from None
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        by_frequency(record, name)
        if record.get("run", {}).get("corner") != name:
            raise ParameterError(f"{path} was written by a run at another corner")
        corners[name] = record
    sources = {record["run"].get("source") for record in corners.values()}
    return {
        "generated": "make model-table (python3 -m model.table collect)",
        "commit": commit(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "estimate": False,
        "schematic": sources == {"schematic"},
        "note": "Measured by the model bench (signoff sim signoff/dll.toml model) at each corner; "
                "the run of each corner is recorded under its own key run."
                + (f" The records were taken from {source}." if source else ""),
        "corners": corners,
    }


def main(argv):
    if argv == ["estimate"]:
        table = estimate()
    elif argv == ["collect"]:
        table = collect()
    elif len(argv) == 2 and argv[0] == "collect":
        table = collect(source=argv[1])
    else:
        raise SystemExit("usage: python3 -m model.table collect [where the records came from] | estimate")
    for name, record in table["corners"].items():
        by_frequency(record, name)
    TABLE.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {TABLE}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ParameterError as error:
        print(f"model table: {error}", file=sys.stderr)
        sys.exit(1)
