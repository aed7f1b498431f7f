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
    """Measured blocks of one corner, in SI units, with the curves that the model reads.

    The record holds:

    - vdd, vpreset, vsearch, vmid, window (the pumps' compliance window, low and high) in V;
    - line: vctrl (V) and delay (s, one row a band), the feedback delay from the line
      input to gmux input 0 with vc1 at vmid, which is g + 8d + d_t + p;
    - pump: vctrl (V), up and down (A, one row a band), the main pump's current into and
      out of vctrl, and cap (F), everything on vctrl;
    - trim: vc1 (V) and delay (s), the trimmed cell's rising-edge delay;
    - dpump: fref (Hz), vc1 (V), source and sink (A, one row a frequency), the duty pump's
      effective currents with clk_out running, and cap (F) on vc1;
    - paths: g, p, q and duty_point (s), duty_point being the trimmed cell's delay for 50%;
    - handoff_step (s), clk_corr's rising path minus its replica's;
    - output_skew (s), the high time that outgate and obuf add;
    - lock_window (a fraction of T) and timeout_periods (reference periods).
    """

    def __init__(self, record, name="corner"):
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
        self.handoff_step = _number(record, "handoff_step", name, -1e-9, 1e-9)
        self.output_skew = _number(record, "output_skew", name, -1e-9, 1e-9)
        self.lock_window = _number(record, "lock_window", name, 0.01, 0.5)
        self.timeout_periods = int(_number(record, "timeout_periods", name, 1, 100))

        where = f"{name}.line"
        line = _group(record, "line", name)
        self.line_vctrl = _axis(line, "vctrl", where)
        delay = np.asarray(line.get("delay", []), dtype=float) if isinstance(line.get("delay"), list) else None
        if delay is None or delay.shape != (BANDS, self.line_vctrl.size) or not np.all(np.isfinite(delay)) or np.any(delay <= 0):
            raise ParameterError(f"{where}: delay must hold {BANDS} rows of {self.line_vctrl.size} positive delays")
        if np.any(np.diff(delay, axis=1) >= 0):
            raise ParameterError(f"{where}: delay must fall as vctrl rises in every band")
        self.line_delay = delay
        # a dense table of the monotone cubic keeps each cycle of the model cheap
        grid = np.linspace(self.line_vctrl[0], self.line_vctrl[-1], 4001)
        curves = [PchipInterpolator(self.line_vctrl, row) for row in delay]
        self._grid = grid.tolist()
        self._line = [curve(grid).tolist() for curve in curves]
        self._line_slope = [curve.derivative()(grid).tolist() for curve in curves]

        where = f"{name}.pump"
        pump = _group(record, "pump", name)
        self.pump_vctrl = _axis(pump, "vctrl", where)
        self.pump_up = self._rows(pump, "up", where, BANDS, self.pump_vctrl.size)
        self.pump_down = self._rows(pump, "down", where, BANDS, self.pump_vctrl.size)
        self.cap = _number(pump, "cap", where, 1e-15, 1e-9)

        where = f"{name}.trim"
        trim = _group(record, "trim", name)
        self.trim_vc1 = _axis(trim, "vc1", where)
        self.trim_delay = _vector(trim, "delay", where, self.trim_vc1.size, positive=True)
        if np.any(np.diff(self.trim_delay) >= 0):
            raise ParameterError(f"{where}: delay must fall as vc1 rises")

        where = f"{name}.dpump"
        dpump = _group(record, "dpump", name)
        self.dpump_fref = _axis(dpump, "fref", where)
        self.dpump_vc1 = _axis(dpump, "vc1", where)
        self.dpump_source = self._rows(dpump, "source", where, self.dpump_fref.size, self.dpump_vc1.size)
        self.dpump_sink = self._rows(dpump, "sink", where, self.dpump_fref.size, self.dpump_vc1.size)
        self.dpump_cap = _number(dpump, "cap", where, 1e-15, 1e-9)

        where = f"{name}.paths"
        paths = _group(record, "paths", name)
        self.g, self.p, self.q = (_number(paths, key, where, 0, 2e-9) for key in ("g", "p", "q"))
        self.duty_point = _number(paths, "duty_point", where, -2e-9, 2e-9)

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

    def line(self, band, vctrl):
        """Feedback delay with vc1 at vmid. Outside the measured vctrl range the end value holds."""
        return interpolate(vctrl, self._grid, self._line[band])

    def kdl(self, band, vctrl):
        """-dT/dvctrl in s/V, zero outside the measured range."""
        if not self.line_vctrl[0] <= vctrl <= self.line_vctrl[-1]:
            return 0.0
        return -interpolate(vctrl, self._grid, self._line_slope[band])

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


def load_corner(name, path=None):
    """Parameters of one corner (typ, slow or fast) from model/corners.json, as Params."""
    table = load_table(path)
    if name not in table["corners"]:
        raise ParameterError(f"{path or TABLE} has no corner {name}")
    return Params(table["corners"][name], name)
