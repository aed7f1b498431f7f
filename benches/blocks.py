"""Block measurements that the phase-domain model takes, and the model bench."""

import fcntl
import hashlib
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
for folder in (BENCHES, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from runner import BenchError, defined_subcircuits, kit_cells, run_ngspice  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402

EDGE = 50e-12
KIT = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_inv_2"]
PUMP_WINDOW = 6e-9
DPUMP_FREQUENCIES = (300e6, 600e6)
DPUMP_DUTIES = (0.4, 0.6)
TRIM_POINTS = 5
AC_FREQUENCY = 10e6
RESULT = "model_params.json"
SHARED = ROOT / "build/blocks"
# everything that the record depends on besides the netlist and the corner's header
SOURCES = ["benches/blocks.py", "benches/line.py", "benches/tcell.py", "benches/paths.py", "benches/htd.py",
           "benches/measure.py", "spice/vcdl.sp", "spice/pwcl.sp", "spice/dll_core.sp"]


# netlist access

def subcircuit_ports(netlist_text, cell):
    """Port names of one subcircuit, continuation lines included."""
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist_text)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return found[1].replace("\n+", " ").split()


class Deck:
    """Lines of one deck, with instances wired by port name so that a changed port order
    or a new port of a leaf is still connected."""

    def __init__(self, env, title):
        self.env = env
        self.netlist = Path(env["netlist"]).read_text()
        self.lines = [title, f".include {env['header']}", f".include {env['netlist']}",
                      kit_cells(KIT, defined_subcircuits(env["netlist"]))]

    def ports(self, cell):
        return subcircuit_ports(self.netlist, cell)

    def add(self, *lines):
        self.lines.extend(lines)

    def own_nets(self, cell, label):
        """A net PORT_LABEL for every port but the supplies, to share between instances."""
        return {port: f"{port}_{label}" for port in self.ports(cell) if port not in ("vdd", "vss")}

    def instance(self, label, cell, **nets):
        """Ports not named in nets get a net of their own, PORT_LABEL; vdd and vss are the supplies."""
        wired = []
        for port in self.ports(cell):
            if port in nets:
                wired.append(str(nets[port]))
            elif port == "vdd":
                wired.append("vdd")
            elif port == "vss":
                wired.append("0")
            else:
                wired.append(f"{port}_{label}")
        self.lines.append(f"x{label} {' '.join(wired)} {cell}")

    def run(self, folder, name, control):
        deck = Path(folder) / f"{name}.sp"
        deck.write_text("\n".join(self.lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""]))
        log, _ = run_ngspice(deck, Path(folder) / f"{name}.log")
        return log


def echoed(log, name):
    """Values printed by the deck as 'name index value'."""
    values = {}
    for index, text in re.findall(rf"(?m)^{name} (\d+) (\S+)\s*$", log):
        try:
            values[int(index)] = float(text)
        except ValueError:
            raise BenchError(f"{name} {index} did not measure ({text})") from None
    return values


def wire_load(node, folder=ROOT / "spice"):
    """Estimated wire capacitance on a node, summed over the Cw* capacitors of the SPICE levels."""
    total = 0.0
    for path in sorted(Path(folder).glob("*.sp")):
        for value in re.findall(rf"(?im)^Cw\S*\s+{node}\s+vss\s+([\d.]+)f\s*$", path.read_text()):
            total += float(value) * 1e-15
    return total


def band_nets(band):
    """Band bits on the node high (a vdd source in every deck that sets a band) or ground."""
    return {f"b{bit}": "high" if band >> bit & 1 else 0 for bit in range(3)}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


# main pump: current by band over vctrl, clamp levels

def pump_levels(vdd):
    return np.round([0.25, 0.35, vdd / 2, vdd - 0.35, vdd - 0.25], 4)


def measure_pump(env, folder):
    vdd = float(env["vdd"])
    levels = pump_levels(vdd)
    deck = Deck(env, "main pump current by band, clamp levels")
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}")
    held, up_drive, down_drive = [(0, levels[0])], [(0, 0)], [(0, 0)]
    for index, level in enumerate(levels):
        start = 2 * index * PUMP_WINDOW
        if index:
            held += [(start - 20e-12, levels[index - 1]), (start, level)]
        middle = start + PUMP_WINDOW
        up_drive += [(start + 0.5e-9, 0), (start + 0.5e-9 + EDGE, vdd), (middle - EDGE, vdd), (middle, 0)]
        down_drive += [(middle + 0.5e-9, 0), (middle + 0.5e-9 + EDGE, vdd), (middle + PUMP_WINDOW - EDGE, vdd),
                       (middle + PUMP_WINDOW, 0)]
    stop = 2 * len(levels) * PUMP_WINDOW
    deck.add(f"vup_s up_s 0 {pwl(up_drive)}", f"vdn_s dn_s 0 {pwl(down_drive)}",
             "xbu up up_s vdd 0 sg13g2_buf_2", "xiu upb up vdd 0 sg13g2_inv_2",
             "xbd dn dn_s vdd 0 sg13g2_buf_2", "xid dnb dn vdd 0 sg13g2_inv_2",
             f"vheld held 0 {pwl(held)}")
    for band in range(8):
        label = f"p{band}"
        nets = deck.own_nets("bias", label)
        deck.instance(f"bias{band}", "bias", **nets)
        deck.add(f"ridp{band} idp_{label} vdd 60k")
        deck.add(f"vh{band} held vctrl_{label} 0")
        deck.instance(label, "cp", up="up", upb="upb", dn="dn", dnb="dnb", preset=0, cp_en="high",
                      vctrl=f"vctrl_{label}", **band_nets(band),
                      **{port: nets[port] for port in ("icp", "vpreset", "vsearch") if port in nets})

    # clamps: preset with cp_en high, and cp_en low
    for label, preset, enable in (("pre", "high", "high"), ("srch", 0, 0)):
        nets = deck.own_nets("bias", label)
        deck.instance(f"bias_{label}", "bias", **nets)
        deck.add(f"ridp_{label} idp_{label} vdd 60k")
        deck.instance(label, "cp", up=0, upb="high", dn=0, dnb="high", preset=preset, cp_en=enable,
                      vctrl=f"vctrl_{label}", **band_nets(0),
                      **{port: nets[port] for port in ("icp", "vpreset", "vsearch") if port in nets})

    control = [f"tran 20p {stop:.5e}"]
    for index in range(len(levels)):
        start = 2 * index * PUMP_WINDOW
        for band in range(8):
            for direction, offset in (("up", 0), ("down", PUMP_WINDOW)):
                begin = start + offset + 2.5e-9
                control += [f"meas tran c{direction}{band}_{index} avg i(vh{band}) from={begin:.5e} to={begin + 3e-9:.5e}",
                            f"echo {direction}{band} {index} $&c{direction}{band}_{index}"]
    control += [f"meas tran vpre find v(vctrl_pre) at={stop - 1e-9:.5e}", "echo vpreset 0 $&vpre",
                f"meas tran vsrch find v(vctrl_srch) at={stop - 1e-9:.5e}", "echo vsearch 0 $&vsrch"]
    log = deck.run(folder, "blocks_pump", control)

    # the held source sits between held and vctrl, so a pump sourcing into vctrl reads negative
    up = [[echoed(log, f"up{band}").get(index) for index in range(len(levels))] for band in range(8)]
    down = [[echoed(log, f"down{band}").get(index) for index in range(len(levels))] for band in range(8)]
    if any(value is None for row in up + down for value in row):
        raise BenchError("a pump current did not measure; see blocks_pump.log")
    up = -np.array(up)
    down = np.array(down)
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("a pump current has the wrong sign; see blocks_pump.log")
    clamps = {name: echoed(log, name).get(0) for name in ("vpreset", "vsearch")}
    if None in clamps.values():
        raise BenchError("a clamp level did not measure; see blocks_pump.log")
    return {"vctrl": levels.tolist(), "up": up.tolist(), "down": down.tolist()}, clamps


# capacitance on vctrl and vc1, small signal

def measure_caps(env, folder):
    """Capacitance on vctrl (pump, line stages, htd and lockdet replicas) and on vc1 (duty pump,
    both trimmed cells), from the imaginary current of an AC source on each node, plus wires."""
    vdd = float(env["vdd"])
    deck = Deck(env, "capacitance on vctrl and vc1")
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}",
             f"vac1 vctrl 0 dc {vdd / 2:.4f} ac 1", f"vac2 vc1 0 dc {vdd / 2:.4f} ac 1")
    bias = deck.own_nets("bias", "c")
    deck.instance("bias", "bias", **bias)
    deck.instance("cp", "cp", up=0, upb="high", dn=0, dnb="high", preset=0, cp_en="high", vctrl="vctrl",
                  **band_nets(0), **{port: bias[port] for port in ("icp", "vpreset", "vsearch") if port in bias})
    for stage in range(8):
        deck.instance(f"stage{stage}", "dstage", vctrl="vctrl", **band_nets(0))
    for copy in range(2):
        deck.instance(f"htd{copy}", "htd", set=0, rst=0, force="high", vctrl="vctrl", **band_nets(0))
    deck.instance("lockdet", "lockdet", ref=0, fb=0, rst="high", vctrl="vctrl", **band_nets(0))
    deck.instance("dpump", "dpump", clk=0, en="high", vc1="vc1", idp=bias["idp"], vmid=bias["vmid"])
    for copy in range(2):
        deck.instance(f"tcell{copy}", "tcell", **{"in": 0}, vc1="vc1", vctrl="vctrl", **band_nets(0))
    control = [f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
               "let cvctrl = -imag(i(vac1)) / (2 * pi * frequency)",
               "let cvc1 = -imag(i(vac2)) / (2 * pi * frequency)",
               "echo cap 0 $&cvctrl", "echo cap 1 $&cvc1"]
    log = deck.run(folder, "blocks_caps", control)
    caps = echoed(log, "cap")
    if set(caps) != {0, 1}:
        raise BenchError("a node capacitance did not measure; see blocks_caps.log")
    vctrl, vc1 = abs(caps[0]) + wire_load("vctrl"), abs(caps[1]) + wire_load("vc1")
    for name, value in (("vctrl", vctrl), ("vc1", vc1)):
        if not 10e-15 < value < 100e-12:
            raise BenchError(f"capacitance on {name} of {value:.3e} F is not plausible; see blocks_caps.log")
    return vctrl, vc1


# duty pump: effective currents with clk_out running

def dpump_levels(vdd):
    return np.round(np.linspace(0.35, vdd - 0.35, 3), 4)


def pump_split(duties, currents):
    """Source and sink currents of a pump whose current into its node is source (1 - D) - sink D,
    from the currents at two duty cycles."""
    (d1, d2), (i1, i2) = duties, currents
    if not 0 < d1 < 1 or not 0 < d2 < 1 or abs(d2 - d1) < 0.02:
        raise ValueError(f"duty cycles {d1:.3f} and {d2:.3f} do not give a slope")
    slope = (i2 - i1) / (d2 - d1)
    if slope >= 0:
        raise ValueError("the current does not fall as the duty rises")
    source = i1 - slope * d1
    sink = -slope - source
    return source, sink


def measure_dpump(env, folder):
    """Average current into vc1 at two duty cycles, each frequency and vc1, through outgate and
    obuf into 200 fF as in the loop, and the high time that outgate and obuf add."""
    vdd = float(env["vdd"])
    levels = dpump_levels(vdd)
    deck = Deck(env, "duty pump currents through the output path")
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}")
    chains, sources = [], []
    for fref in DPUMP_FREQUENCIES:
        period = 1 / fref
        for duty in DPUMP_DUTIES:
            label = f"s{int(fref / 1e6)}_{int(duty * 100)}"
            sources.append((fref, label))
            deck.add(f"v{label} src_{label} 0 pulse(0 {vdd} 0.5n {EDGE} {EDGE} {duty * period - EDGE:.5e} {period:.5e})",
                     f"r{label} src_{label} drv_{label} 200",
                     f"xb{label} clk_{label} drv_{label} vdd 0 sg13g2_buf_4")
            deck.instance(f"g{label}", "outgate", clk=f"clk_{label}", en="high", force=0, out=f"gated_{label}")
            deck.instance(f"o{label}", "obuf", **{"in": f"gated_{label}"}, out=f"out_{label}")
            deck.add(f"cl{label} out_{label} 0 200f")
            for index, level in enumerate(levels):
                chain = f"{label}_{index}"
                bias = deck.own_nets("bias", chain)
                deck.instance(f"bias{chain}", "bias", **bias)
                deck.add(f"ricp{chain} icp_{chain} vdd 60k", f"vh{chain} vc1_{chain} 0 {level:.4f}")
                deck.instance(f"d{chain}", "dpump", clk=f"out_{label}", en="high", idp=bias["idp"],
                              vmid=bias["vmid"], vc1=f"vc1_{chain}")
                chains.append((fref, index, chain, label))
    start, span = 8e-9, 10e-9
    control = [f"tran 10p {start + span + 0.2e-9:.4e}", "let half = v(vdd)[0] / 2"]
    for fref, label in sources:
        end = start + int(round(span * fref)) / fref
        control += [
            f"meas tran r{label} when v(out_{label})=$&half rise=1 td={start:.5e}",
            f"meas tran f{label} when v(out_{label})=$&half fall=1 td=$&r{label}",
            f"meas tran ri{label} when v(clk_{label})=$&half rise=1 td={start:.5e}",
            f"meas tran fi{label} when v(clk_{label})=$&half fall=1 td=$&ri{label}",
            f"let h{label} = f{label} - r{label}",
            f"let hi{label} = fi{label} - ri{label}",
            f"echo high {len(control)} {label} $&h{label}",
            f"echo high_in {len(control)} {label} $&hi{label}",
        ]
    for number, (fref, index, chain, label) in enumerate(chains):
        end = start + int(round(span * fref)) / fref
        control += [f"meas tran i{number} avg i(vh{chain}) from={start:.5e} to={end:.5e}",
                    f"echo current {number} $&i{number}",
                    f"meas tran vmid{number} find v(vmid_{chain}) at={end:.5e}",
                    f"echo vmid {number} $&vmid{number}"]
    log = deck.run(folder, "blocks_dpump", control)
    current, vmid = echoed(log, "current"), echoed(log, "vmid")
    high, high_in = {}, {}
    for name, found in (("high", high), ("high_in", high_in)):
        for label, text in re.findall(rf"(?m)^{name} \d+ (\S+) (\S+)\s*$", log):
            try:
                found[label] = float(text)
            except ValueError:
                raise BenchError(f"{name} of {label} did not measure ({text})") from None
    if len(current) != len(chains) or len(vmid) != len(chains) or len(high) != len(sources) or len(high_in) != len(sources):
        raise BenchError("a duty pump chain did not measure; see blocks_dpump.log")

    # I = source (1 - D) - sink D from the two duties at each frequency and vc1
    source = np.zeros((len(DPUMP_FREQUENCIES), len(levels)))
    sink = np.zeros_like(source)
    for row, fref in enumerate(DPUMP_FREQUENCIES):
        for index in range(len(levels)):
            picked = [(number, chain[3]) for number, chain in enumerate(chains) if chain[0] == fref and chain[1] == index]
            duties = [high[label] * fref for _, label in picked]
            currents = [current[number] for number, _ in picked]
            try:
                source[row, index], sink[row, index] = pump_split(duties, currents)
            except ValueError as error:
                raise BenchError(f"duty pump at {fref / 1e6:.0f} MHz, vc1 = {levels[index]} V: {error}") from None
    skew = float(np.mean([high[label] - high_in[label] for _, label in sources]))
    return ({"fref": list(DPUMP_FREQUENCIES), "vc1": levels.tolist(), "source": source.tolist(), "sink": sink.tolist()},
            skew, float(np.mean(list(vmid.values()))))


# line: feedback delay over vctrl for every band

def measure_line(env, folder, vmid):
    """Feedback delay for every band over vctrl, from the line bench's deck with vc1 at vmid."""
    import line as line_bench
    vdd = float(env["vdd"])
    paths = {"folder": Path(folder), "header": Path(env["header"]).resolve(), "netlist": Path(env["netlist"]).resolve(),
             "vcdl": ROOT / "spice/vcdl.sp", "cells": line_bench.KIT_CELLS, "vmid": vmid}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(line_bench.run, band, vdd, paths) for band in range(8)]
            delays = [np.asarray(job.result(), dtype=float).tolist() for job in jobs]
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"line: {error}") from None
    return {"vctrl": np.asarray(line_bench.vctrl_points(vdd), dtype=float).tolist(), "delay": delays}


def handoff_step(corrected, replica, limit=200e-12):
    """clk_corr's last rise minus the replica's rise nearest to it, in s."""
    if len(corrected) == 0 or len(replica) == 0:
        raise BenchError("clk_corr or fb_rep never rose, so the hand-off step is not measured")
    last = corrected[-1]
    nearest = min(replica, key=lambda edge: abs(edge - last))
    if abs(last - nearest) > limit:
        raise BenchError(f"no fb_rep rise within {limit:.1e} s of clk_corr's last rise")
    return float(last - nearest)


def measure_trim(env, folder):
    """The trimmed cell's rising delay over vc1 and the duty point, from benches/tcell.py at the
    line's 600 MHz lock point in band 0; g, p and q and the hand-off step from the paths deck
    that it runs, with the replica detector's output added to its waveforms."""
    try:
        import paths
        from tcell import duty_trim
    except ImportError as error:
        raise BenchError(f"the trimmed cell or path bench is missing ({error})") from None
    signals = paths.SIGNALS
    if "v(fb_rep)" not in signals:
        paths.SIGNALS = tuple(signals) + ("v(fb_rep)",)
    try:
        figures = duty_trim(env, folder, points=TRIM_POINTS)
        wave = read_wrdata(Path(folder) / "paths.txt", paths.SIGNALS)
        delays = paths.path_delays(wave, float(env["vdd"]))
    finally:
        paths.SIGNALS = signals
    vc1, trim = (list(map(float, column)) for column in zip(*figures["curve"]))
    result = {key: float(delays[key]) for key in ("g", "p", "q")}
    result["duty_point"] = float(figures["duty_point"])

    vdd = float(env["vdd"])
    step = handoff_step(*(crossings(wave["time"], wave[name], vdd / 2, "rise") for name in ("v(clk_corr)", "v(fb_rep)")))
    return {"vc1": vc1, "delay": trim}, result, step


def measure_blocks(env):
    """Every block parameter of model.Params at the corner of env (the SIGNOFF_ values:
    dir, header, netlist, vdd, corner), as one record ready for JSON."""
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    started = time.monotonic()
    timings = {}

    def timed(name, function):
        mark = time.monotonic()
        result = function(env, folder)
        timings[name] = round(time.monotonic() - mark, 1)
        return result

    pump, clamps = timed("pump", measure_pump)
    cap_vctrl, cap_vc1 = timed("caps", measure_caps)
    dpump, skew, vmid = timed("dpump", measure_dpump)
    trim, paths, handoff = timed("trim", measure_trim)
    line = timed("line", lambda env, folder: measure_line(env, folder, vmid))
    pump["cap"] = cap_vctrl
    dpump["cap"] = cap_vc1
    netlist = Path(env["netlist"]).name
    source = netlist_source(Path(env["netlist"]).read_text())
    return {
        "vdd": vdd, "vpreset": clamps["vpreset"], "vsearch": clamps["vsearch"], "vmid": vmid,
        "window": [0.35, vdd - 0.35],
        "line": line, "pump": pump, "trim": trim, "dpump": dpump,
        "paths": paths,
        "handoff_step": handoff,
        "output_skew": skew, "lock_window": 0.125, "timeout_periods": 2,
        "run": {"corner": env["corner"], "command": "signoff sim signoff/dll.toml model --corner " + env["corner"],
                "netlist": netlist, "source": source,
                "seconds": timings,
                "total_seconds": round(time.monotonic() - started, 1)},
    }


def netlist_source(text):
    """'extracted' when the netlist holds a cell that Magic wrote, else 'schematic'. signoff hands
    every bench one merged file, so its name does not tell."""
    return "extracted" if re.search(r"(?im)^\*.*file created from \S+\.ext\b", text) else "schematic"


def record_key(env):
    """A digest of what the block record depends on: netlist, corner header, supply and the
    measuring code."""
    digest = hashlib.sha256()
    # signoff heads each bench's copy of the netlist with the bench's name, so comments are left out
    for path in (env["netlist"], env["header"]):
        text = Path(path).read_text()
        digest.update("\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    for name in SOURCES:
        digest.update((ROOT / name).read_bytes())
    digest.update(f"{env['corner']} {env['vdd']}".encode())
    return digest.hexdigest()[:16]


def shared_blocks(env, measure=None):
    """The block record of this corner, measured once for the line, model and loop benches.
    Whichever bench comes first measures under a file lock while the other waits, and a record
    whose key differs is never read."""
    measure = measure or measure_blocks
    SHARED.mkdir(parents=True, exist_ok=True)
    key = record_key(env)
    path = SHARED / f"{env['corner']}-{key}.json"
    with open(SHARED / f"{env['corner']}-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            try:
                record = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise BenchError(f"{path} is not JSON: {error}") from None
            return record, True
        record = measure(env)
        path.write_text(json.dumps(record, indent=1) + "\n")
        return record, False


# model bench

def model_bench(env):
    """Measures the blocks, runs the model at this corner and prints its figures."""
    import model
    from model import analysis
    from model.params import ParameterError

    try:
        record, reused = shared_blocks(env, measure_blocks)
        (Path(env["dir"]) / RESULT).write_text(json.dumps(record, indent=1) + "\n")
        params = model.Params(record, env["corner"])
        started = time.monotonic()
        lock = analysis.worst_lock_cycles(params)
        points = analysis.lock_points(params)
        gains = [params.loop_gain(band, analysis.lock_vctrl(params, band, 1 / fref, vc1), up)
                 for fref, band, vc1 in points for up in (True, False)]
        bandwidth = analysis.bandwidth_ratio(params)
        duty = {int(fref / 1e6): abs(analysis.settled_duty(params, fref, 0.6) - 0.5) * 100 for fref in (300e6, 600e6)}
        seconds = time.monotonic() - started
    except (BenchError, ParameterError, analysis.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"lock_cycles = {lock}")
    print(f"bw_ratio = {bandwidth:.4f}")
    print(f"duty_err_pct = {max(duty.values()):.3f}")
    for mhz, error in duty.items():
        print(f"duty_err_{mhz}_pct = {error:.3f}")
    print(f"gain_max = {max(gains):.4f}")
    print(f"gain_min = {min(gains):.4f}")
    print(f"vpreset_v = {record['vpreset']:.4f}")
    print(f"vsearch_v = {record['vsearch']:.4f}")
    print(f"cap_vctrl_pf = {record['pump']['cap'] * 1e12:.4f}")
    print(f"cap_vc1_pf = {record['dpump']['cap'] * 1e12:.4f}")
    for key in ("g", "p", "q", "duty_point"):
        print(f"{key}_ps = {record['paths'][key] * 1e12:.2f}")
    print(f"output_skew_ps = {record['output_skew'] * 1e12:.2f}")
    print(f"handoff_step_ps = {record['handoff_step'] * 1e12:.2f}")
    print(f"measure_s = {record['run']['total_seconds']:.1f}")
    print(f"blocks_reused = {int(reused)}")
    print(f"model_s = {seconds:.1f}")
