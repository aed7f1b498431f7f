"""Block parameters of one corner, as measured by the model bench, and the curves built from them."""

import json
import math
from bisect import bisect_right
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 8
TABLE = Path(__file__).resolve().parent / "corners.json"
CORNERS = ("typ", "slow", "fast")


class ParameterError(ValueError):
    pass


def interpolate(x, xs, ys):
    """np.interp for one float on plain lists, which is what the model calls every cycle."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect_right(xs, x)
    share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[k - 1] + share * (ys[k] - ys[k - 1])


def _number(record, key, where, low=-math.inf, high=math.inf):
    try:
        value = float(record[key])
    except KeyError:
        raise ParameterError(f"{where}: {key} is missing") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {key} is not a number") from None
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError(f"{where}: {key} = {value} is outside {low} to {high}")
    return value


def _vector(record, key, where, size=None, positive=False):
    try:
        values = np.asarray(record[key], dtype=float)
    except KeyError:
        raise ParameterError(f"{where}: {key} is missing") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {key} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2 or (size is not None and values.size != size):
        raise ParameterError(f"{where}: {key} must be a list of {size or 'two or more'} numbers")
    if not np.all(np.isfinite(values)) or (positive and np.any(values <= 0)):
        raise ParameterError(f"{where}: {key} holds a {'non-positive or ' * positive}non-finite value")
    return values


def _axis(record, key, where):
    values = _vector(record, key, where)
    if np.any(np.diff(values) <= 0):
        raise ParameterError(f"{where}: {key} must rise")
    return values


def _group(record, key, where):
    group = record.get(key) if isinstance(record, dict) else None
    if not isinstance(group, dict):
        raise ParameterError(f"{where}: {key} is missing")
    return group


class Params:
    """Measured blocks of one corner at one of its lock points, in SI units, with the curves
    that the model reads.

    The record holds:

    - vdd, vpreset, vsearch, vmid, window (the pumps' compliance window, low and high) in V;
    - line: vctrl (V) and delay (s, one row a band, null for a band not measured), the
      feedback delay from the receiver's output to fb_rep with vc1 at vmid, which is
      g + 8d + d_t + p plus the replica's set path, with g and the set path of the 600 MHz
      lock point; and search, where the line was measured at vsearch alone in every band:
      vctrl (V) and delay (s, one a band);
    - pump: vctrl (V), up and down (A, one row a band), the main pump's current into and
      out of vctrl, and cap (F), everything on vctrl;
    - dpump: fref (Hz), vc1 (V), source and sink (A, one row a frequency), the duty pump's
      effective currents with clk_out running, and cap (F) on vc1;
    - lock_points: one entry a measured lock point, with fref (Hz), duty_in, band, vctrl
      (V), trim (vc1 in V and delay in s, tap 4's rise to the trimmed cell's, which holds
      the line's second half D2), paths (g, p, q, the line's halves first_half and
      second_half, and duty_point, in s, duty_point being the trim delay for 50%,
      g + 2q - p + D1) and handoff_step (s, clk_corr's rising path minus its replica's);
    - output_skew (s), the high time that outgate and obuf add;
    - lock_window (a fraction of T) and timeout_periods (reference periods).

    fref picks the lock point whose trimmed cell and paths the model uses.
    """

    def __init__(self, record, name="corner", fref=600e6):
        if not isinstance(record, dict):
            raise ParameterError(f"{name}: not a table of parameters")
        self.name = name
        self.record = record
        self.vdd = _number(record, "vdd", name, 0.5, 2.0)
        self.vpreset = _number(record, "vpreset", name, 0.0, self.vdd)
        self.vsearch = _number(record, "vsearch", name, 0.0, self.vdd)
        self.vmid = _number(record, "vmid", name, 0.0, self.vdd)
        window = _vector(record, "window", name, 2)
        if not 0 <= window[0] < window[1] <= self.vdd:
            raise ParameterError(f"{name}: window {window} is not inside 0 to vdd")
        self.window = (float(window[0]), float(window[1]))
        self.output_skew = _number(record, "output_skew", name, -1e-9, 1e-9)
        self.lock_window = _number(record, "lock_window", name, 0.01, 0.5)
        self.timeout_periods = int(_number(record, "timeout_periods", name, 1, 100))

        where = f"{name}.line"
        line = _group(record, "line", name)
        self.line_vctrl = _axis(line, "vctrl", where)
        rows = line.get("delay")
        if not isinstance(rows, list) or len(rows) != BANDS:
            raise ParameterError(f"{where}: delay must hold {BANDS} rows of {self.line_vctrl.size} positive delays")
        self.bands = tuple(band for band, row in enumerate(rows) if row is not None)
        if not self.bands:
            raise ParameterError(f"{where}: no band was measured")
        # a dense table of the monotone cubic keeps each cycle of the model cheap
        grid = np.linspace(self.line_vctrl[0], self.line_vctrl[-1], 4001)
        self._grid = grid.tolist()
        self._line = [None] * BANDS
        self._line_slope = [None] * BANDS
        for band in self.bands:
            try:
                row = np.asarray(rows[band], dtype=float)
            except (TypeError, ValueError):
                row = None
            if row is None or row.shape != self.line_vctrl.shape or not np.all(np.isfinite(row)) or np.any(row <= 0):
                raise ParameterError(f"{where}: delay must hold {BANDS} rows of {self.line_vctrl.size} positive delays")
            if np.any(np.diff(row) >= 0):
                raise ParameterError(f"{where}: delay must fall as vctrl rises in every band")
            curve = PchipInterpolator(self.line_vctrl, row)
            self._line[band] = curve(grid).tolist()
            self._line_slope[band] = curve.derivative()(grid).tolist()
        self._search = None
        if "search" in line:
            search = _group(line, "search", where)
            level = _number(search, "vctrl", f"{where}.search", 0.0, self.vdd)
            if abs(level - self.vsearch) > 1e-3:
                raise ParameterError(f"{where}.search: measured at {level} V, not at vsearch ({self.vsearch} V)")
            self._search = _vector(search, "delay", f"{where}.search", BANDS, positive=True).tolist()

        where = f"{name}.pump"
        pump = _group(record, "pump", name)
        self.pump_vctrl = _axis(pump, "vctrl", where)
        self.pump_up = self._rows(pump, "up", where, BANDS, self.pump_vctrl.size)
        self.pump_down = self._rows(pump, "down", where, BANDS, self.pump_vctrl.size)
        self.cap = _number(pump, "cap", where, 1e-15, 1e-9)

        where = f"{name}.dpump"
        dpump = _group(record, "dpump", name)
        self.dpump_fref = _axis(dpump, "fref", where)
        self.dpump_vc1 = _axis(dpump, "vc1", where)
        self.dpump_source = self._rows(dpump, "source", where, self.dpump_fref.size, self.dpump_vc1.size)
        self.dpump_sink = self._rows(dpump, "sink", where, self.dpump_fref.size, self.dpump_vc1.size)
        self.dpump_cap = _number(dpump, "cap", where, 1e-15, 1e-9)

        point = lock_point(record, fref, name)
        where = f"{name}.lock_points[{point['fref'] / 1e6:.0f} MHz]"
        self.fref = float(point["fref"])
        self.duty_in = _number(point, "duty_in", where, 0.0, 1.0)
        self.trim_band = int(_number(point, "band", where, 0, BANDS - 1))
        self.trim_vctrl = _number(point, "vctrl", where, 0.0, self.vdd)
        self.handoff_step = _number(point, "handoff_step", where, -1e-9, 1e-9)
        trim = _group(point, "trim", where)
        self.trim_vc1 = _axis(trim, "vc1", f"{where}.trim")
        self.trim_delay = _vector(trim, "delay", f"{where}.trim", self.trim_vc1.size, positive=True)
        if np.any(np.diff(self.trim_delay) >= 0):
            raise ParameterError(f"{where}.trim: delay must fall as vc1 rises")
        paths = _group(point, "paths", where)
        self.g, self.p, self.q = (_number(paths, key, f"{where}.paths", 0, 2e-9) for key in ("g", "p", "q"))
        self.duty_point = _number(paths, "duty_point", f"{where}.paths", -2e-9, 2e-9)

        self._lists = {name: getattr(self, name).tolist() for name in (
            "trim_vc1", "trim_delay", "pump_vctrl", "pump_up", "pump_down",
            "dpump_fref", "dpump_vc1", "dpump_source", "dpump_sink")}

    @staticmethod
    def _rows(group, key, where, rows, columns):
        try:
            values = np.asarray(group[key], dtype=float)
        except KeyError:
            raise ParameterError(f"{where}: {key} is missing") from None
        except (TypeError, ValueError):
            raise ParameterError(f"{where}: {key} is not a table of numbers") from None
        if values.shape != (rows, columns) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ParameterError(f"{where}: {key} must hold {rows} rows of {columns} positive values")
        return values

    # line

    def _band(self, table, band):
        curve = table[band]
        if curve is None:
            raise ParameterError(f"{self.name}: band {band} was not measured")
        return curve

    def line(self, band, vctrl):
        """Feedback delay with vc1 at vmid. Outside the measured vctrl range the end value holds."""
        return interpolate(vctrl, self._grid, self._band(self._line, band))

    def kdl(self, band, vctrl):
        """-dT/dvctrl in s/V, zero outside the measured range."""
        slope = self._band(self._line_slope, band)
        if not self.line_vctrl[0] <= vctrl <= self.line_vctrl[-1]:
            return 0.0
        return -interpolate(vctrl, self._grid, slope)

    def search_delay(self, band):
        """Feedback delay at vsearch with vc1 at vmid, which the band search compares with T;
        measured there directly where the record has it."""
        if self._search is not None:
            return self._search[band]
        return self.line(band, self.vsearch)

    def trim(self, vc1):
        return interpolate(vc1, self._lists["trim_vc1"], self._lists["trim_delay"])

    def feedback_delay(self, band, vctrl, vc1):
        """g + 8d + d_t + p through the replica path, at any vc1."""
        return self.line(band, vctrl) + self.trim(vc1) - self.trim(self.vmid)

    # pumps

    def icp(self, band, vctrl, up):
        table = self._lists["pump_up" if up else "pump_down"]
        return interpolate(vctrl, self._lists["pump_vctrl"], table[band])

    def duty_pump(self, fref, vc1):
        """Effective source and sink currents of the duty pump at this reference frequency."""
        lists = self._lists

        def at(table):
            by_frequency = [interpolate(vc1, lists["dpump_vc1"], row) for row in table]
            return interpolate(fref, lists["dpump_fref"], by_frequency)
        return at(lists["dpump_source"]), at(lists["dpump_sink"])

    def loop_gain(self, band, vctrl, up=True):
        """a = Icp Kdl / C, the fraction of a phase error removed each cycle."""
        return self.icp(band, vctrl, up) * self.kdl(band, vctrl) / self.cap


def lock_point(record, fref, name="corner"):
    """The entry of record's lock_points measured at fref, within 0.5%."""
    points = record.get("lock_points")
    if not isinstance(points, list) or not points:
        raise ParameterError(f"{name}: lock_points is missing")
    for index, point in enumerate(points):
        _number(point if isinstance(point, dict) else {}, "fref", f"{name}.lock_points[{index}]", 1e6, 1e10)
    found = [point for point in points if abs(float(point["fref"]) - fref) <= 0.005 * fref]
    if not found:
        measured = ", ".join(f"{float(point['fref']) / 1e6:.0f}" for point in points)
        raise ParameterError(f"{name}: no lock point at {fref / 1e6:.0f} MHz (measured at {measured} MHz)")
    return found[0]


def lock_frequencies(record):
    """Reference frequencies of the record's lock points, lowest first."""
    points = record.get("lock_points") if isinstance(record, dict) else None
    if not isinstance(points, list) or not points:
        raise ParameterError("the record has no lock_points")
    try:
        return sorted(float(point["fref"]) for point in points)
    except (KeyError, TypeError, ValueError):
        raise ParameterError("a lock point has no frequency") from None


def by_frequency(record, name="corner"):
    """Params at every lock point of the record, by reference frequency."""
    return {fref: Params(record, name, fref) for fref in lock_frequencies(record)}


def bracket(corners, fref):
    """The Params measured at fref, or else those of the lock points on either side of it,
    whose worst the sweeps over frequency take."""
    measured = sorted(corners)
    exact = [point for point in measured if abs(point - fref) <= 0.005 * fref]
    if exact:
        return [corners[exact[0]]]
    below = [point for point in measured if point < fref][-1:]
    above = [point for point in measured if point > fref][:1]
    return [corners[point] for point in below + above]


def load_table(path=None):
    path = Path(path) if path else TABLE
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("corners"), dict):
        raise ParameterError(f"{path} has no corners")
    return table


def load_corner(name, path=None, fref=600e6):
    """Parameters of one corner (typ, slow or fast) from model/corners.json, as Params at the
    lock point of fref."""
    table = load_table(path)
    if name not in table["corners"]:
        raise ParameterError(f"{path or TABLE} has no corner {name}")
    return Params(table["corners"][name], name, fref)
