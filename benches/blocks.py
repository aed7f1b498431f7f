#!/usr/bin/env python3
"""Line and model benches: block measurements at one corner, the band plan and the phase-domain model."""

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

import line  # noqa: E402
from runner import CPU_SECONDS, BenchError, defined_subcircuits, environment, kit_cells, run_ngspice  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402

EDGE = 50e-12
KIT = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_inv_2"]
DPUMP_FREQUENCIES = (300e6, 600e6)
DPUMP_DUTIES = (0.4, 0.6)
# a 20 ps step or a shorter span reads the pumps' mismatch up to 2 points high
DPUMP_START = 8e-9
DPUMP_SPAN = 10e-9
DPUMP_STEP = 10e-12
TRIM_POINTS = 5
AC_FREQUENCY = 10e6
RESULT = "model_params.json"
LOCK_FREQUENCY = 600e6
PARALLEL = 2
PUMP_SWEEP_STEP = 0.01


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

    def text(self, control):
        return "\n".join(self.lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""])

    def run(self, folder, name, control):
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(self.text(control))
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


# main pump: current by band over vctrl, clamp levels, vmid

def pump_levels(vdd):
    return np.round([0.25, 0.35, vdd / 2, vdd - 0.35, vdd - 0.25], 4)


def measure_pump(env, folder):
    """Operating points of the main pump of every band into a held vctrl, sourcing and then
    sinking, with both clamps and the bias levels."""
    vdd = float(env["vdd"])
    levels = pump_levels(vdd)
    deck = Deck(env, "main pump current by band, clamp levels")
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vup_s up_s 0 0", "vdn_s dn_s 0 0",
             "xbu up up_s vdd 0 sg13g2_buf_2", "xiu upb up vdd 0 sg13g2_inv_2",
             "xbd dn dn_s vdd 0 sg13g2_buf_2", "xid dnb dn vdd 0 sg13g2_inv_2",
             f"vheld held 0 {levels[0]}")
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

    # A pump held on for nanoseconds reads the same as its operating point. Each direction is one
    # DC sweep of the held vctrl, since a sweep starts every point from the last one.
    control = []
    for direction, up, down in (("up", vdd, 0), ("down", 0, vdd)):
        control += [f"alter vup_s dc={up}", f"alter vdn_s dc={down}",
                    f"dc vheld {levels[0]:.4f} {levels[-1] + 0.005:.4f} {PUMP_SWEEP_STEP}"]
        for index, level in enumerate(levels):
            for band in range(8):
                name = f"{direction}{band}_{index}"
                control += [f"meas dc {name} find i(vh{band}) at={level:.4f}", f"echo {direction}{band} {index} $&{name}"]
    control += ["let level = v(vctrl_pre)[0]", "echo vpreset 0 $&level",
                "let level = v(vctrl_srch)[0]", "echo vsearch 0 $&level",
                "let level = v(vmid_pre)[0]", "echo vmid 0 $&level"]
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
    levels_found = {name: echoed(log, name).get(0) for name in ("vpreset", "vsearch", "vmid")}
    if None in levels_found.values():
        raise BenchError("a clamp or bias level did not measure; see blocks_pump.log")
    if not 0 < levels_found["vmid"] < vdd:
        raise BenchError(f"vmid of {levels_found['vmid']} V is outside the supply; see blocks_pump.log")
    return {"vctrl": levels.tolist(), "up": up.tolist(), "down": down.tolist()}, levels_found


# capacitance on vctrl and vc1, small signal, and the main detector's load on tap 4

def charge_capacitance(charge, swing):
    """Capacitance that takes charge (C) from a source over a swing (V), with the source's sign."""
    if not np.isfinite(charge) or swing <= 0:
        raise BenchError(f"charge {charge} C over a swing of {swing} V gives no capacitance")
    capacitance = -charge / swing
    if not 0.1e-15 < capacitance < 1e-12:
        raise BenchError(f"an input capacitance of {capacitance:.3e} F is not plausible")
    return capacitance


def measure_caps(env, folder, vc1=True):
    """Capacitance on vctrl (pump, line stages, htd and lockdet replicas) and, with vc1, on vc1
    (duty pump, both trimmed cells), from the imaginary current of an AC source on each node,
    plus wires. A detector's reset input is then swung once, and the charge it takes stands in
    for the main detector on tap 4 in the line's decks."""
    vdd = float(env["vdd"])
    deck = Deck(env, "capacitance on vctrl and vc1, and htd's reset input")
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"vac1 vctrl 0 dc {vdd / 2:.4f} ac 1")
    bias = deck.own_nets("bias", "c")
    deck.instance("bias", "bias", **bias)
    deck.instance("cp", "cp", up=0, upb="high", dn=0, dnb="high", preset=0, cp_en="high", vctrl="vctrl",
                  **band_nets(0), **{port: bias[port] for port in ("icp", "vpreset", "vsearch") if port in bias})
    for stage in range(8):
        deck.instance(f"stage{stage}", "dstage", vctrl="vctrl", **band_nets(0))
    for copy in range(2):
        deck.instance(f"htd{copy}", "htd", set=0, rst=0, force="high", vctrl="vctrl", **band_nets(0))
    deck.instance("lockdet", "lockdet", ref=0, fb=0, rst="high", clr=0, vctrl="vctrl", **band_nets(0))
    control = [f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
               "let cvctrl = -imag(i(vac1)) / (2 * pi * frequency)", "echo cap 0 $&cvctrl"]
    if vc1:
        deck.add(f"vac2 vc1 0 dc {vdd / 2:.4f} ac 1")
        deck.instance("dpump", "dpump", clk=0, en="high", vc1="vc1", idp=bias["idp"], vmid=bias["vmid"])
        for copy in range(2):
            deck.instance(f"tcell{copy}", "tcell", **{"in": 0}, vc1="vc1")
        control += ["let cvc1 = -imag(i(vac2)) / (2 * pi * frequency)", "echo cap 1 $&cvc1"]

    log = deck.run(folder, "blocks_caps", control)
    caps = echoed(log, "cap")
    if set(caps) != ({0, 1} if vc1 else {0}):
        raise BenchError("a node capacitance did not measure; see blocks_caps.log")

    # one detector, whose reset input is swung once
    deck = Deck(env, "charge into htd's reset input")
    deck.add(f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vdd / 2:.4f}", f"vrst rst 0 pwl(0 0 0.2n 0 {0.2e-9 + EDGE:.4e} {vdd})")
    deck.instance("htd", "htd", set=0, rst="rst", force=0, vctrl="vctrl", **band_nets(0))
    log = deck.run(folder, "blocks_rst", ["tran 2p 1n", "meas tran qrst integ i(vrst) from=0.1n to=1n",
                                          "echo charge 0 $&qrst"])
    charge = echoed(log, "charge")
    if set(charge) != {0}:
        raise BenchError("the reset input's charge did not measure; see blocks_rst.log")
    found = {"vctrl": abs(caps[0]) + wire_load("vctrl")}
    if vc1:
        found["vc1"] = abs(caps[1]) + wire_load("vc1")
    for name, value in found.items():
        if not 10e-15 < value < 100e-12:
            raise BenchError(f"capacitance on {name} of {value:.3e} F is not plausible; see blocks_caps.log")
    return found["vctrl"], found.get("vc1"), charge_capacitance(charge[0], vdd)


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
    start, span = DPUMP_START, DPUMP_SPAN
    control = [f"tran {DPUMP_STEP:.0e} {start + span + 0.2e-9:.4e}", "let half = v(vdd)[0] / 2"]
    for fref, label in sources:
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
                    f"echo current {number} $&i{number}"]
    log = deck.run(folder, "blocks_dpump", control)
    current = echoed(log, "current")
    high, high_in = {}, {}
    for name, found in (("high", high), ("high_in", high_in)):
        for label, text in re.findall(rf"(?m)^{name} \d+ (\S+) (\S+)\s*$", log):
            try:
                found[label] = float(text)
            except ValueError:
                raise BenchError(f"{name} of {label} did not measure ({text})") from None
    if len(current) != len(chains) or len(high) != len(sources) or len(high_in) != len(sources):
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
    return {"fref": list(DPUMP_FREQUENCIES), "vc1": levels.tolist(), "source": source.tolist(), "sink": sink.tolist()}, skew


# line: feedback delay over vctrl for every band

def line_deck(env, band, vmid, t4_load, data):
    """The line from its gate's input to the replica detector's output, with every tap loaded
    as in the core. The main detector's output is not used, so only its reset input's charge
    stays, as a capacitor on tap 4."""
    vdd = float(env["vdd"])
    corner = env["corner"]
    starts, periods, counts = line.schedule(band, corner)
    points = line.vctrl_points(vdd)

    # vctrl starts at the slow end and steps up; the first point starts from the operating point
    held = [(0.0, points[0])]
    for index in range(1, len(points)):
        held += [(starts[index] - 20e-12, points[index - 1]), (starts[index], points[index])]
    edges, clears = [(0.0, 0.0)], [(0.0, vdd), (0.3e-9, vdd), (0.35e-9, 0.0)]
    for start, period, count in zip(starts, periods, counts):
        for edge in range(count):
            rise = start + (edge + 0.1) * period
            edges += [(rise, 0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0)]
            # both detectors are cleared before each edge, as the loop's own reset does in lock
            if rise > 1e-9:
                end = rise - 0.03 * period - 30e-12
                clears += [(end - 360e-12, 0), (end - 330e-12, vdd), (end - 30e-12, vdd), (end, 0)]
    stop = starts[-1] + counts[-1] * periods[-1] + periods[-1]

    deck = Deck(env, f"feedback delay over vctrl, band {band}")
    deck.add(f".include {ROOT / 'spice/vcdl.sp'}",
             f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"vvc1 vc1 0 {vmid:.4f}",
             f"vfrc force 0 {pwl(clears)}", f"vctl vctrl 0 {pwl(held)}",
             f"vsrc srcv 0 {pwl(edges)}", "rsrc srcv src 200", "xdrv in src vdd 0 sg13g2_buf_2",
             f"vpre pre 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)")
    bits = band_nets(band)
    # start_ctl is released once; the clears before each edge reach only the detectors
    deck.instance("start", "start_ctl", ref="in", line="in", fb="fbm", t4="t4", preset="pre", line_g="line_g")
    deck.add("Cwt4s t4 0 5f", "Cwgate line_g 0 4f",
             f"xline line_g t4 t8 tc tr vctrl vc1 {bits['b0']} {bits['b1']} {bits['b2']} vdd 0 vcdl",
             "Rwp4 t4 p4 10", "Cwp4 p4 0 3f", f"Cmainrst p4 0 {t4_load:.4e}")
    deck.instance("pgen8", "pgen", **{"in": "tc"}, out="p8")
    deck.instance("pgenr", "pgen", **{"in": "tr"}, out="p8r")
    deck.instance("htdr", "htd", set="p8r", rst="p4", force="force", vctrl="vctrl", out="fb", **bits)
    deck.add("xgmuxload fbm fb vdd 0 sg13g2_inv_1", "Cwp8 p8 0 4f", "Cwp8r p8r 0 4f", "Cwfb fb 0 12f",
             f".option trtol={line.TRTOL}")
    control = [f"tran {line.STEP:.3e} {stop:.5e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {data} v(in) v(fb)"]
    return deck.text(control)


def measure_band(env, folder, band, vmid, t4_load):
    folder = Path(folder)
    data = folder / f"band{band}.dat"
    data.unlink(missing_ok=True)
    deck = folder / f"band{band}.sp"
    deck.write_text(line_deck(env, band, vmid, t4_load, data.name))
    log, _ = run_ngspice(deck, folder / f"band{band}.log")
    found = line.ERROR.search(log)
    if found:
        raise BenchError(f"band {band}: {found.group(0).strip()} in band{band}.log")
    try:
        return line.feedback_delays(data, band, float(env["vdd"]), env["corner"])
    except ValueError as error:
        raise BenchError(f"line: {error}") from None


# trimmed cell and the pulse-width loop's paths

def handoff_step(corrected, replica, limit=200e-12):
    """clk_corr's last rise minus the replica's rise nearest to it, in s."""
    if len(corrected) == 0 or len(replica) == 0:
        raise BenchError("clk_corr or fb_rep never rose, so the hand-off step is not measured")
    last = corrected[-1]
    nearest = min(replica, key=lambda edge: abs(edge - last))
    if abs(last - nearest) > limit:
        raise BenchError(f"no fb_rep rise within {limit:.1e} s of clk_corr's last rise")
    return float(last - nearest)


def trim_vctrl(env, folder):
    """vctrl of band 0 near its 600 MHz lock point, as the tcell bench finds it."""
    from tcell import lock_vctrl
    vctrl, _ = lock_vctrl(env, folder, 0)
    return vctrl


def measure_trim(env, folder, vctrl):
    """The trimmed cell's rising delay over vc1 and the duty point, from benches/tcell.py in band 0
    at vctrl; g, p and q and the hand-off step from the paths deck that it runs, with the replica
    detector's output added to its waveforms."""
    try:
        import paths
        from tcell import duty_trim
    except ImportError as error:
        raise BenchError(f"the trimmed cell or path bench is missing ({error})") from None
    signals = paths.SIGNALS
    if "v(fb_rep)" not in signals:
        paths.SIGNALS = tuple(signals) + ("v(fb_rep)",)
    try:
        figures = duty_trim(env, folder, vctrl=vctrl, points=TRIM_POINTS)
        wave = read_wrdata(Path(folder) / "paths.txt", paths.SIGNALS)
        delays = paths.path_delays(wave, float(env["vdd"]))
    except ValueError as error:
        raise BenchError(f"trimmed cell: {error}") from None
    finally:
        paths.SIGNALS = signals
    vc1, trim = (list(map(float, column)) for column in zip(*figures["curve"]))
    result = {key: float(delays[key]) for key in ("g", "p", "q")}
    result["duty_point"] = float(figures["duty_point"])

    vdd = float(env["vdd"])
    step = handoff_step(*(crossings(wave["time"], wave[name], vdd / 2, "rise") for name in ("v(clk_corr)", "v(fb_rep)")))
    return {"vc1": vc1, "delay": trim}, result, step


# one set of block measurements

def netlist_source(text):
    """'extracted' when the netlist holds a cell that Magic wrote, else 'schematic'. signoff hands
    every bench one merged file, so its name does not tell."""
    return "extracted" if re.search(r"(?im)^\*.*file created from \S+\.ext\b", text) else "schematic"


def cpu_seconds(names):
    missing = [name for name in names if name not in CPU_SECONDS]
    if missing:
        raise BenchError(f"no CPU time for {', '.join(missing)}")
    return sum(CPU_SECONDS[name] for name in names)


def measure(env, duty_pump=True, bench="model"):
    """Block parameters at the corner of env (the SIGNOFF_ values: dir, header, netlist, vdd,
    corner), as one record ready for JSON. Without duty_pump the duty pump is not measured and
    the record lacks dpump and output_skew, which the line bench does not use. Decks run two
    at a time, in env's own folder."""
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    started = time.monotonic()
    CPU_SECONDS.clear()

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        pump_job = pool.submit(measure_pump, env, folder)
        caps_job = pool.submit(measure_caps, env, folder, duty_pump)
        lock_job = pool.submit(trim_vctrl, env, folder)
        pump, levels = pump_job.result()
        cap_vctrl, cap_vc1, t4_load = caps_job.result()
        bands = {band: pool.submit(measure_band, env, folder, band, levels["vmid"], t4_load) for band in line.BANDS}
        lock = lock_job.result()
        trim_job = pool.submit(measure_trim, env, folder, lock)
        dpump_job = pool.submit(measure_dpump, env, folder) if duty_pump else None
        delays = [bands[band].result().tolist() for band in line.BANDS]
        trim, paths, handoff = trim_job.result()

    cpu = {"pump": cpu_seconds(["blocks_pump"]), "caps": cpu_seconds(["blocks_caps", "blocks_rst"]),
           "line": cpu_seconds([f"band{band}" for band in line.BANDS]),
           "trim": cpu_seconds(["lock", "tcell", "paths"])}
    cpu.update({f"line_b{band}": CPU_SECONDS[f"band{band}"] for band in line.BANDS})
    pump["cap"] = cap_vctrl
    record = {
        "vdd": vdd, "vpreset": levels["vpreset"], "vsearch": levels["vsearch"], "vmid": levels["vmid"],
        "window": [line.WINDOW_MARGIN, vdd - line.WINDOW_MARGIN],
        "line": {"vctrl": line.vctrl_points(vdd).tolist(), "delay": delays},
        "pump": pump, "trim": trim, "paths": paths, "handoff_step": handoff,
        "lock_window": 0.125, "timeout_periods": 2,
        "trim_vctrl": lock,
    }
    if dpump_job is not None:
        dpump, skew = dpump_job.result()
        dpump["cap"] = cap_vc1
        record.update(dpump=dpump, output_skew=skew)
        cpu["dpump"] = cpu_seconds(["blocks_dpump"])
    cpu["total"] = sum(value for key, value in cpu.items() if not key.startswith("line_b"))
    record["run"] = {"corner": env["corner"], "command": f"signoff sim signoff/dll.toml {bench} --corner {env['corner']}",
                     "netlist": Path(env["netlist"]).name, "source": netlist_source(Path(env["netlist"]).read_text()),
                     "cpu_seconds": {key: round(value, 1) for key, value in cpu.items()},
                     "total_seconds": round(time.monotonic() - started, 1)}
    return record


def measure_blocks(env):
    """Every block parameter of model.Params at the corner of env, measured in env's folder."""
    return measure(env)


# line bench

def line_rows(record):
    """The line's figures from a block record: (name, value, format) in print order, and the
    frequencies with no lock point."""
    from tcell import trim_figures
    try:
        vdd = float(record["vdd"])
        points = np.asarray(record["line"]["vctrl"], dtype=float)
        delays = np.asarray(record["line"]["delay"], dtype=float)
        if delays.shape != (len(line.BANDS), points.size):
            raise ValueError(f"the line table holds {delays.shape} delays, not {len(line.BANDS)} bands of {points.size}")
        trim = record["trim"]
        move = trim_figures(trim["vc1"], trim["delay"], vdd, record["paths"]["duty_point"])["move"]
        curves = [line.tuning(points, values) for values in delays]
        pump = record["pump"]
        slews = {direction: np.array([np.interp(record["vsearch"], pump["vctrl"], row) for row in pump[direction]])
                 / pump["cap"] for direction in ("up", "down")}
        return line.band_rows(points, delays, curves, slews, record["vsearch"], record["vpreset"], move)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the block record gives no line figures: {error!r}") from None


def print_rows(rows):
    for name, value, form in rows:
        print(f"{name} = {value:{form}}")


def print_cpu(record):
    for name, seconds in record["run"]["cpu_seconds"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"measure_s = {record['run']['total_seconds']:.1f}")


def line_bench(env):
    record = measure(env, duty_pump=False, bench="line")
    rows, misses = line_rows(record)
    print_rows(rows)
    for frequency, band, shift in misses:
        print(f"line bench: {frequency * 1e-6:.0f} MHz, trim shift {shift * 1e12:.0f} ps, has no lock point "
              f"(band {band})", file=sys.stderr)
    print_cpu(record)
    line.plot(Path(env["dir"]) / "line_tuning.png", np.asarray(record["line"]["vctrl"]),
              np.asarray(record["line"]["delay"]), record["vsearch"], env["corner"])


# model bench

def worst_ready_cycles(params, frequencies, duties, limit=2000):
    """Worst cold start to ready in reference cycles; a case that never gets there counts as limit."""
    from model import sequence
    worst = 0
    for fref in frequencies:
        for duty in duties:
            cycles = sequence.ready_cycles(params, fref, duty, limit)
            worst = max(worst, limit if cycles is None else cycles)
    return worst


def model_bench(env):
    """Measures the blocks, prints the line's figures, and runs the model at this corner."""
    import model
    from model import analysis
    from model.params import ParameterError

    record = measure_blocks(env)
    (Path(env["dir"]) / RESULT).write_text(json.dumps(record, indent=1) + "\n")
    rows, _ = line_rows(record)
    # the model prints its own loop gains, over lock points with the duty loop settled too
    print_rows([row for row in rows if not row[0].startswith("gain_")])
    print_cpu(record)
    try:
        params = model.Params(record, env["corner"])
        started = time.monotonic()
        lock = analysis.worst_lock_cycles(params)
        points = analysis.lock_points(params)
        gains = [params.loop_gain(band, analysis.lock_vctrl(params, band, 1 / fref, vc1), up)
                 for fref, band, vc1 in points for up in (True, False)]
        bandwidth = analysis.bandwidth_ratio(params)
        duty = {int(fref / 1e6): abs(analysis.settled_duty(params, fref, 0.6) - 0.5) * 100 for fref in (300e6, 600e6)}
        seconds = time.monotonic() - started
    except (ParameterError, analysis.ModelError) as error:
        raise BenchError(f"model: {error}") from None

    print(f"lock_cycles = {lock}")
    print(f"bw_ratio = {bandwidth:.4f}")
    print(f"duty_err_pct = {max(duty.values()):.3f}")
    for mhz, error in duty.items():
        print(f"duty_err_{mhz}_pct = {error:.3f}")
    print(f"gain_max = {max(gains):.4f}")
    print(f"gain_min = {min(gains):.4f}")
    print(f"cap_vctrl_pf = {record['pump']['cap'] * 1e12:.4f}")
    print(f"cap_vc1_pf = {record['dpump']['cap'] * 1e12:.4f}")
    for key in ("g", "p", "q", "duty_point"):
        print(f"{key}_ps = {record['paths'][key] * 1e12:.2f}")
    print(f"output_skew_ps = {record['output_skew'] * 1e12:.2f}")
    print(f"handoff_step_ps = {record['handoff_step'] * 1e12:.2f}")
    print(f"model_s = {seconds:.1f}")
    sys.stdout.flush()

    print(f"ready_cycles = {worst_ready_cycles(params, analysis.FREQUENCIES, analysis.DUTIES)}")
    band = analysis.search_band(params, 1 / LOCK_FREQUENCY)
    if band is None:
        raise BenchError(f"no band passes the search at {LOCK_FREQUENCY / 1e6:.0f} MHz")
    print(f"duty_gain = {analysis.duty_gain(params, band, LOCK_FREQUENCY):.4g}")


def main(argv):
    benches = {"line": line_bench, "model": model_bench}
    if len(argv) != 1 or argv[0] not in benches:
        raise SystemExit("usage: python3 benches/blocks.py line|model")
    benches[argv[0]](environment())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'blocks'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
