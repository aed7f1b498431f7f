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
from runner import (CPU_SECONDS, BenchError, defined_subcircuits, environment, kit_cells, line_routes,  # noqa: E402
                    run_ngspice)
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
# lock points where the trimmed cell and the paths are measured, with their input duty: the
# specification's 600 MHz run and the low end of the input range
LOCK_POINTS = ((600e6, 0.3), (300e6, 0.6))
# vsearch decks of the reduced record: the line settles at one vctrl from its operating point
SEARCH_EDGES = (2,)
PARALLEL = 2
PUMP_SWEEP_STEP = 0.01
# line gate g and the replica detector's set path (its set pulse to fb_rep), about, to find the
# lock points before the paths deck has timed them
GATE_AND_SET = 0.13e-9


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


def bias_levels(env, folder):
    """vpreset, vsearch and vmid at the bias cell's operating point, in V."""
    vdd = float(env["vdd"])
    deck = Deck(env, "bias levels")
    nets = deck.own_nets("bias", "b")
    deck.add(f"vdd vdd 0 {vdd}", f"ridp {nets['idp']} vdd 60k", f"ricp {nets['icp']} vdd 60k")
    deck.instance("bias", "bias", **nets)
    names = ("vpreset", "vsearch", "vmid")
    control = ["op"]
    for name in names:
        control += [f"let {name} = v({nets[name]})", f"echo {name} 0 $&{name}"]
    log = deck.run(folder, "blocks_bias", control)
    levels = {name: echoed(log, name).get(0) for name in names}
    if None in levels.values() or not all(0 < value < vdd for value in levels.values()):
        raise BenchError(f"the bias levels are missing or outside the supply ({levels}); see blocks_bias.log")
    return levels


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
    """Capacitance on vctrl (pump, the drawn line, htd and lockdet replicas) and, with vc1, on
    vc1 (duty pump, the line's two trimmed cells), from the imaginary current of an AC source
    on each node, plus the wires of the levels above."""
    vdd = float(env["vdd"])
    deck = Deck(env, "capacitance on vctrl and vc1")
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"vac1 vctrl 0 dc {vdd / 2:.4f} ac 1")
    bias = deck.own_nets("bias", "c")
    deck.instance("bias", "bias", **bias)
    deck.instance("cp", "cp", up=0, upb="high", dn=0, dnb="high", preset=0, cp_en="high", vctrl="vctrl",
                  **band_nets(0), **{port: bias[port] for port in ("icp", "vpreset", "vsearch") if port in bias})
    # the drawn line on vctrl, with its vc1 held; a second copy below puts vc1 on its own source
    deck.add(f"vquiet quiet 0 {vdd / 2:.4f}")
    deck.instance("line", "vcdl", **{"in": 0}, vctrl="vctrl", vc1="quiet", **band_nets(0))
    for copy in range(2):
        deck.instance(f"htd{copy}", "htd", set=0, rst=0, force="high", vctrl="vctrl", **band_nets(0))
    deck.instance("lockdet", "lockdet", ref=0, fb=0, rst="high", clr=0, vctrl="vctrl", **band_nets(0))
    control = [f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
               "let cvctrl = -imag(i(vac1)) / (2 * pi * frequency)", "echo cap 0 $&cvctrl"]
    if vc1:
        deck.add(f"vac2 vc1 0 dc {vdd / 2:.4f} ac 1")
        deck.instance("dpump", "dpump", clk=0, en="high", vc1="vc1", idp=bias["idp"], vmid=bias["vmid"])
        deck.instance("linevc1", "vcdl", **{"in": 0}, vctrl="quiet", vc1="vc1", **band_nets(0))
        control += ["let cvc1 = -imag(i(vac2)) / (2 * pi * frequency)", "echo cap 1 $&cvc1"]
    log = deck.run(folder, "blocks_caps", control)
    caps = echoed(log, "cap")
    if set(caps) != ({0, 1} if vc1 else {0}):
        raise BenchError("a node capacitance did not measure; see blocks_caps.log")
    found = {"vctrl": abs(caps[0]) + wire_load("vctrl")}
    if vc1:
        found["vc1"] = abs(caps[1]) + wire_load("vc1")
    for name, value in found.items():
        if not 10e-15 < value < 100e-12:
            raise BenchError(f"capacitance on {name} of {value:.3e} F is not plausible; see blocks_caps.log")
    return found["vctrl"], found.get("vc1")


def line_loads(env, folder):
    """Loads that stand for start_ctl and the detectors in the line's decks: start_ctl's
    capacitance on line_g and on tap 4, and the charge that a detector's reset and set inputs
    take when swung once, as capacitors."""
    vdd = float(env["vdd"])
    # start_ctl held in preset, one copy for each of its two line nodes, in a deck of its own:
    # in the node capacitances' deck its flip-flops made the operating point five times slower.
    # The transmission gate to line_g is then off, and its channel side sits on the quiet line
    # input either way.
    # Both nodes drive logic gates, which at mid-supply would read their gain as capacitance,
    # so each is taken low and then high, and the two are averaged.
    deck = Deck(env, "start_ctl's load on line_g and tap 4")
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vgate gate 0 dc 0 ac 1", "vtap tap 0 dc 0 ac 1")
    deck.instance("startg", "start_ctl", ref=0, line=0, fb=0, t4=0, preset="high", line_g="gate")
    deck.instance("startt", "start_ctl", ref=0, line=0, fb=0, t4="tap", preset="high")
    control = []
    for level in (0, vdd):
        control += [f"alter vgate dc = {level}", f"alter vtap dc = {level}",
                    f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}"]
        for node, source in (("gate", "vgate"), ("tap", "vtap")):
            control += [f"let c{node} = -imag(i({source})) / (2 * pi * frequency)",
                        f"echo {node} {0 if level == 0 else 1} $&c{node}"]
    log = deck.run(folder, "blocks_start", control)
    start = {node: echoed(log, node) for node in ("gate", "tap")}
    if any(set(values) != {0, 1} for values in start.values()):
        raise BenchError("start_ctl's load did not measure at both levels; see blocks_start.log")

    # one detector whose reset input is swung once, and one whose set input is, with its
    # hold-off ready as in lock
    deck = Deck(env, "charge into htd's reset and set inputs")
    rise = f"pwl(0 0 0.2n 0 {0.2e-9 + EDGE:.4e} {vdd})"
    deck.add(f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vdd / 2:.4f}", f"vrst rst 0 {rise}", f"vset set 0 {rise}")
    deck.instance("htdr", "htd", set=0, rst="rst", force=0, vctrl="vctrl", **band_nets(0))
    deck.instance("htds", "htd", set="set", rst=0, force=0, vctrl="vctrl", **band_nets(0))
    log = deck.run(folder, "blocks_rst", ["tran 2p 1n", "meas tran qrst integ i(vrst) from=0.1n to=1n",
                                          "meas tran qset integ i(vset) from=0.1n to=1n",
                                          "echo charge 0 $&qrst", "echo charge 1 $&qset"])
    charge = echoed(log, "charge")
    if set(charge) != {0, 1}:
        raise BenchError("an input's charge did not measure; see blocks_rst.log")
    loads = {"htd_rst": charge_capacitance(charge[0], vdd), "htd_set": charge_capacitance(charge[1], vdd)}
    for name, node in (("start_line_g", "gate"), ("start_t4", "tap")):
        loads[name] = sum(abs(value) for value in start[node].values()) / 2
        if not 0.1e-15 < loads[name] < 1e-12:
            raise BenchError(f"start_ctl's load on {name[6:]} of {loads[name]:.3e} F is not plausible; see blocks_start.log")
    return loads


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
            deck.instance(f"g{label}", "outgate", clk=f"clk_{label}", en="high", force=0, preset=0, out=f"gated_{label}")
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


# line: delay over vctrl for every band

def line_deck(env, band, vmid, loads, data, arrival="v(p8r)", points=None, edges=line.EDGES):
    """The line from its input to the replica pulse generator's output, with every tap loaded
    as in the core. start_ctl and both detectors are left out, since each costs more than the
    line to simulate: their loads on line_g, tap 4 and the set pulses stand as capacitors,
    from line_loads, and the gate and the replica detector's set path are timed once, in the
    paths deck, and added to every point."""
    vdd = float(env["vdd"])
    corner = env["corner"]
    starts, periods, counts = line.schedule(band, corner, edges)
    points = line.vctrl_points(vdd) if points is None else np.asarray(points, dtype=float)
    if points.size != len(edges):
        raise BenchError(f"{points.size} vctrl points for {len(edges)} edge counts")

    # vctrl starts at the slow end and steps up; the first point starts from the operating point
    held = [(0.0, points[0])]
    for index in range(1, len(points)):
        held += [(starts[index] - 20e-12, points[index - 1]), (starts[index], points[index])]
    edges = [(0.0, 0.0)]
    for start, period, count in zip(starts, periods, counts):
        for edge in range(count):
            rise = start + (edge + 0.1) * period
            edges += [(rise, 0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0)]
    stop = starts[-1] + counts[-1] * periods[-1] + periods[-1]

    deck = Deck(env, f"line delay over vctrl, band {band}")
    bits = band_nets(band)
    deck.add(f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"vvc1 vc1 0 {vmid:.4f}", f"vctl vctrl 0 {pwl(held)}",
             f"vsrc srcv 0 {pwl(edges)}", "rsrc srcv src 200", "xdrv line_g src vdd 0 sg13g2_buf_1",
             f"Cstartg line_g 0 {loads['start_line_g']:.4e}",
             f"xline line_g t4 t8 tc tr vctrl vc1 {bits['b0']} {bits['b1']} {bits['b2']} vdd 0 vcdl",
             *line_routes({"in": "line_g"}),
             # tap 4: start_ctl, the main detector's reset, and the replica's reset at the end of its route
             "Cwt4s t4 0 5f", f"Cstartt4 t4 0 {loads['start_t4']:.4e}", f"Cmainrst t4 0 {loads['htd_rst']:.4e}",
             "Rwp4 t4 p4 10", "Cwp4 p4 0 3f", f"Creprst p4 0 {loads['htd_rst']:.4e}")
    deck.instance("pgen8", "pgen", **{"in": "tc"}, out="p8")
    deck.instance("pgenr", "pgen", **{"in": "tr"}, out="p8r")
    deck.add("Cwp8 p8 0 5f", "Cwp8r p8r 0 5f", f"Cmainset p8 0 {loads['htd_set']:.4e}",
             f"Creplset p8r 0 {loads['htd_set']:.4e}",
             # KLU gave band 0 at slow the same edges in 6% less time
             f".option trtol={line.TRTOL} klu")
    control = [f"tran {line.STEP:.3e} {stop:.5e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {data} v(line_g) {arrival}"]
    return deck.text(control)


def measure_band(env, folder, band, vmid, loads, arrival="v(p8r)", points=None, edges=line.EDGES, name=None):
    """Line input to the replica's set pulse (or to arrival), at every vctrl point of the band."""
    folder = Path(folder)
    name = name or f"band{band}"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(line_deck(env, band, vmid, loads, data.name, arrival, points, edges))
    log, _ = run_ngspice(deck, folder / f"{name}.log")
    found = line.ERROR.search(log)
    if found:
        raise BenchError(f"band {band}: {found.group(0).strip()} in {name}.log")
    try:
        return line.chain_delays(data, band, float(env["vdd"]), env["corner"], edges=edges, arrival=arrival)
    except ValueError as error:
        raise BenchError(f"line: {error}") from None


def measure_search(env, folder, band, vsearch, vmid, loads):
    """Line input to the replica's set pulse with vctrl held at vsearch, where the band search
    decides, in a short deck of its own."""
    return float(measure_band(env, folder, band, vmid, loads, points=[vsearch], edges=SEARCH_EDGES,
                              name=f"search{band}")[0])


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


def trim_point(vdd, chains, vsearch, fref=LOCK_FREQUENCY, search=None):
    """Band and vctrl of the lock point at fref, where the trimmed cell and the paths are
    measured: the band that the loop's search takes at vsearch, from the line delays (line
    input to the replica's set pulse) with the gate and the detector's set path allowed for.
    chains holds the measured bands' curves, by band or as a list of all eight; search, where
    given, the eight bands' delays measured at vsearch, which then choose the band."""
    chains = dict(enumerate(chains)) if isinstance(chains, (list, tuple, np.ndarray)) else dict(chains)
    points = line.vctrl_points(vdd)
    period = 1 / fref
    try:
        curves = {band: line.tuning(points, np.asarray(chain, dtype=float) + GATE_AND_SET) for band, chain in chains.items()}
    except ValueError as error:
        raise BenchError(f"line: {error}") from None
    if search is not None:
        band = search_choice(search, fref)
    elif set(curves) == set(line.BANDS):
        band = line.search_band([curves[band] for band in line.BANDS], vsearch, period)
    else:
        raise BenchError(f"only bands {sorted(curves)} were measured, so the search can't be followed")
    if band is not None and band not in curves:
        raise BenchError(f"the search takes band {band} at {fref / 1e6:.0f} MHz, which was not measured")
    vctrl = None if band is None else line.lock_vctrl(curves[band], period, points[0], points[-1])
    if vctrl is None:
        raise BenchError(f"no band locks {fref / 1e6:.0f} MHz inside the window, so the trimmed cell has no operating point")
    return band, vctrl


TRIM_SIGNALS = ("v(t4)", "v(t8)", "v(tc)")


def trim_rise(wave, vdd, timed_edge):
    """Tap 8's rise to the trimmed cell's rise at one line edge, in s, negative where the cell
    crosses mid-supply first. The cell's rise is the first after tap 4's, and it must come
    before tap 8 falls again, or the cell swallowed the pulse."""
    level = vdd / 2
    time_s = wave["time"]
    taps = crossings(time_s, wave["v(t4)"], level, "rise")
    if taps.size <= timed_edge:
        raise BenchError(f"tap 4 rose {taps.size} times, the timed edge is number {timed_edge}")
    start = taps[timed_edge]
    ends = crossings(time_s, wave["v(t8)"], level, "rise")
    ends = ends[ends > start]
    falls = crossings(time_s, wave["v(t8)"], level, "fall")
    outputs = crossings(time_s, wave["v(tc)"], level, "rise")
    outputs = outputs[outputs > start]
    if ends.size == 0 or outputs.size == 0:
        raise BenchError("no tap 8 or trimmed cell rise after the timed tap 4 edge")
    falls = falls[falls > ends[0]]
    if falls.size == 0 or outputs[0] >= falls[0]:
        raise BenchError("the trimmed cell does not rise before tap 8 falls")
    return float(outputs[0] - ends[0])


def trim_delays(env, folder, band, vctrl, vc1_points, period, name):
    """Tap 8 to the trimmed cell's output, rising, at each vc1 point, in s, from trim_deck."""
    from tcell import TIMED_EDGE, trim_deck
    folder = Path(folder)
    files = [f"{name}_{index}.txt" for index in range(len(vc1_points))]
    for file in files:
        (folder / file).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    # At 300 MHz the cell's fall comes after the tcell bench's own 3 ns deck has ended, so the
    # line runs at the lock point's period.
    deck.write_text(trim_deck(env, [(vctrl, vc1) for vc1 in vc1_points], band, files, period=period, cycles=2,
                              signals=TRIM_SIGNALS))
    run_ngspice(deck, folder / f"{name}.log")
    return [trim_rise(read_wrdata(folder / file, TRIM_SIGNALS), float(env["vdd"]), TIMED_EDGE) for file in files]


def measure_trim(env, folder, band, vctrl, fref=LOCK_FREQUENCY, duty_in=0.3):
    """The trimmed cell's rise after tap 4 over vc1 from the tcell bench's deck in band at
    vctrl, the lock point of fref; g, p, q, the line's halves, the duty point, the replica's
    set path and the hand-off step from the paths deck at the same point, with the input
    duty_in wide."""
    try:
        import paths
        from tcell import window
    except ImportError as error:
        raise BenchError(f"the trimmed cell or path bench is missing ({error})") from None
    vdd = float(env["vdd"])
    label = f"{fref / 1e6:.0f}"
    vc1 = [float(level) for level in window(vdd, TRIM_POINTS)]
    try:
        trim = trim_delays(env, folder, band, vctrl, vc1, 1 / fref, f"tcell{label}")
        wave = paths.run_paths(env, folder, band, vctrl, lock_period=1 / fref, duty_in=duty_in, name=f"paths{label}")
        delays = paths.path_delays(wave, vdd)
        first, second = paths.line_halves(wave, vdd)
    except ValueError as error:
        raise BenchError(f"trimmed cell at {label} MHz: {error}") from None
    result = {key: float(delays[key]) for key in ("g", "p", "q")}
    # In lock clk_corr is high for T + q - D2 - d_t - p, and T = g + D1 + D2 + d_t + p, so 50%
    # needs D2 + d_t = g + 2q - p + D1. The trim curve is D2 + d_t, from tap 4: at 300 MHz and
    # fast the cell crosses mid-supply before tap 8's slow ramp does, so d_t alone goes
    # negative. The trim deck's own halves run up to 27 ps apart from the paths deck's, while
    # d_t agrees within 0.1 ps, so D1 and D2 both come from the paths deck.
    result.update(first_half=first, second_half=second, duty_point=float(delays["duty_point"]) + first)
    trim = [second + delay for delay in trim]

    rises = {name: crossings(wave["time"], wave[name], vdd / 2, "rise") for name in ("v(line_g)", "v(p8r)", "v(fb_rep)", "v(clk_corr)")}
    step = handoff_step(rises["v(clk_corr)"], rises["v(fb_rep)"])
    result["set_path"] = set_path(rises["v(line_g)"], rises["v(p8r)"], rises["v(fb_rep)"])
    return {"fref": fref, "duty_in": duty_in, "band": band, "vctrl": vctrl, "trim": {"vc1": vc1, "delay": trim},
            "paths": result, "handoff_step": step}


def set_path(gate, pulse, replica, limit=400e-12):
    """The replica detector's set pulse to its output, in s, at the third line edge of the
    paths deck, the first after the detectors are let go."""
    if len(gate) < 3:
        raise BenchError(f"line_g rose {len(gate)} times in the paths deck, need 3")
    pulse = np.asarray(pulse)[np.asarray(pulse) > gate[2]]
    if pulse.size == 0:
        raise BenchError("no replica set pulse after line_g's third edge")
    replica = np.asarray(replica)[np.asarray(replica) > pulse[0]]
    if replica.size == 0 or not 0 < replica[0] - pulse[0] < limit:
        raise BenchError(f"no fb_rep rise within {limit:.1e} s of the replica's set pulse")
    return float(replica[0] - pulse[0])


# one set of block measurements

def netlist_source(text):
    """'extracted' when the netlist holds a cell that Magic wrote, else 'schematic'. signoff hands
    every bench one merged file, so its name does not tell."""
    written = r"(?im)^\*.*file created from \S+\.ext\b|^\* \S+, extracted by Magic\s*$"
    return "extracted" if re.search(written, text) else "schematic"


def cpu_seconds(names):
    missing = [name for name in names if name not in CPU_SECONDS]
    if missing:
        raise BenchError(f"no CPU time for {', '.join(missing)}")
    return sum(CPU_SECONDS[name] for name in names)


def measure(env, duty_pump=True, bench="model", lock_points=LOCK_POINTS, reduced=False):
    """Block parameters at the corner of env (the SIGNOFF_ values: dir, header, netlist, vdd,
    corner), as one record ready for JSON, with the trimmed cell and the paths at each of
    lock_points, (fref, input duty) pairs. Without duty_pump the duty pump is not measured and
    the record lacks dpump and output_skew, which the line bench does not use. A reduced
    record measures every band at vsearch alone, which is where the search decides, and the
    whole curve only of the bands that the search takes at the lock points. Decks run two
    at a time, in env's own folder."""
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    started = time.monotonic()
    CPU_SECONDS.clear()
    if LOCK_FREQUENCY not in [fref for fref, _ in lock_points]:
        raise BenchError(f"the line table needs the {LOCK_FREQUENCY / 1e6:.0f} MHz lock point's gate and set path")

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        pump_job = pool.submit(measure_pump, env, folder)
        caps_job = pool.submit(measure_caps, env, folder, duty_pump)
        loads_job = pool.submit(line_loads, env, folder)
        dpump_job = pool.submit(measure_dpump, env, folder) if duty_pump else None
        pump, levels = pump_job.result()
        cap_vctrl, cap_vc1 = caps_job.result()
        loads = loads_job.result()
        search = None
        if reduced:
            jobs = [pool.submit(measure_search, env, folder, band, levels["vsearch"], levels["vmid"], loads)
                    for band in line.BANDS]
            search = [job.result() for job in jobs]
            wanted = sorted({search_choice(search, fref) for fref, _ in lock_points} - {None})
        else:
            wanted = list(line.BANDS)
        bands = {band: pool.submit(measure_band, env, folder, band, levels["vmid"], loads) for band in wanted}
        chains = {band: np.asarray(job.result()) for band, job in bands.items()}
        # the trimmed cell is measured at each lock point once its band is known
        points = [trim_point(vdd, chains, levels["vsearch"], fref, search) for fref, _ in lock_points]
        trims = [pool.submit(measure_trim, env, folder, band, vctrl, fref, duty)
                 for (band, vctrl), (fref, duty) in zip(points, lock_points)]
        measured = [job.result() for job in trims]

        # line input to the replica's set pulse, plus the gate before it and the set path after it,
        # both timed at the 600 MHz lock point
        paths = next(point["paths"] for point in measured if point["fref"] == LOCK_FREQUENCY)
        fixed = paths["g"] + paths["set_path"]
        if search is not None:
            # the model's search adds the measured gate and set path, which may move a band
            # lying within their difference from the allowance of the period
            missing = {search_choice(search, fref, fixed) for fref, _ in lock_points} - {None} - set(chains)
            extra = {band: pool.submit(measure_band, env, folder, band, levels["vmid"], loads) for band in sorted(missing)}
            chains.update({band: np.asarray(job.result()) for band, job in extra.items()})
            wanted = sorted(chains)
    cpu = {"pump": cpu_seconds(["blocks_pump"]), "caps": cpu_seconds(["blocks_caps", "blocks_start", "blocks_rst"]),
           "line": cpu_seconds([f"band{band}" for band in wanted])}
    if reduced:
        cpu["search"] = cpu_seconds([f"search{band}" for band in line.BANDS])
    for fref, _ in lock_points:
        label = f"{fref / 1e6:.0f}"
        cpu[f"trim_{label}"] = cpu_seconds([f"tcell{label}", f"paths{label}"])
    cpu.update({f"line_b{band}": CPU_SECONDS[f"band{band}"] for band in wanted})
    pump["cap"] = cap_vctrl
    table = {
        "vctrl": line.vctrl_points(vdd).tolist(),
        "delay": [(chains[band] + fixed).tolist() if band in chains else None for band in line.BANDS],
        "chain": [chains[band].tolist() if band in chains else None for band in line.BANDS],
        "gate_and_set": fixed,
    }
    if search is not None:
        table["search"] = {"vctrl": levels["vsearch"], "delay": [delay + fixed for delay in search], "chain": search}
    record = {
        "vdd": vdd, "vpreset": levels["vpreset"], "vsearch": levels["vsearch"], "vmid": levels["vmid"],
        "window": [line.WINDOW_MARGIN, vdd - line.WINDOW_MARGIN],
        "line": table, "pump": pump, "lock_points": measured,
        "lock_window": 0.125, "timeout_periods": 2, "loads": loads,
    }
    if dpump_job is not None:
        dpump, skew = dpump_job.result()
        dpump["cap"] = cap_vc1
        record.update(dpump=dpump, output_skew=skew)
        cpu["dpump"] = cpu_seconds(["blocks_dpump"])
    cpu["total"] = sum(value for key, value in cpu.items() if not key.startswith("line_b"))
    record["run"] = {"corner": env["corner"], "command": f"signoff sim signoff/dll.toml {bench} --corner {env['corner']}",
                     "netlist": Path(env["netlist"]).name, "source": netlist_source(Path(env["netlist"]).read_text()),
                     "reduced": reduced, "cpu_seconds": {key: round(value, 1) for key, value in cpu.items()},
                     "total_seconds": round(time.monotonic() - started, 1)}
    return record


def search_choice(search, fref, allowance=GATE_AND_SET):
    """The band that the search takes at fref from the line's delays at vsearch, with the gate
    and set path allowed for, or None."""
    passed = [band for band, delay in enumerate(search) if delay + allowance < 1 / fref]
    return passed[-1] if passed else None


def measure_blocks(env, reduced=False, frequencies=None):
    """Every block parameter of model.Params at the corner of env, measured in env's folder,
    at the 600 and 300 MHz lock points, or at those of frequencies (600 MHz always among them).
    reduced measures only what the loop bench uses: the whole line curve of the band that the
    search takes at each lock point, with every band's delay at vsearch, which confirms the search."""
    points = LOCK_POINTS if frequencies is None else tuple(
        (fref, duty) for fref, duty in LOCK_POINTS if fref in frequencies or fref == LOCK_FREQUENCY)
    return measure(env, reduced=reduced, bench="loop" if reduced else "model", lock_points=points)


def lock_point(record, fref):
    """The record's measurements at the lock point of fref."""
    try:
        return next(point for point in record["lock_points"] if abs(point["fref"] - fref) <= 0.005 * fref)
    except (KeyError, TypeError, StopIteration):
        raise BenchError(f"the block record has no lock point at {fref / 1e6:.0f} MHz") from None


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
        point = lock_point(record, LOCK_FREQUENCY)
        move = trim_figures(point["trim"]["vc1"], point["trim"]["delay"], vdd, point["paths"]["duty_point"])["move"]
        curves = [line.tuning(points, values) for values in delays]
        pump = record["pump"]
        slews = {direction: np.array([np.interp(record["vsearch"], pump["vctrl"], row) for row in pump[direction]])
                 / pump["cap"] for direction in ("up", "down")}
        return line.band_rows(points, delays, curves, slews, record["vsearch"], record["vpreset"], move)
    except (KeyError, TypeError, ValueError, BenchError) as error:
        raise BenchError(f"the block record gives no line figures: {error!r}") from None


def print_rows(rows):
    for name, value, form in rows:
        print(f"{name} = {value:{form}}")


def print_cpu(record):
    for name, seconds in record["run"]["cpu_seconds"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"measure_s = {record['run']['total_seconds']:.1f}")
    print(f"blocks_minutes = {record['run']['total_seconds'] / 60:.2f}")
    print(f"blocks_cpu_minutes = {record['run']['cpu_seconds']['total'] / 60:.2f}")


def line_bench(env):
    # the band plan takes the trimmed cell's move at 600 MHz only
    record = measure(env, duty_pump=False, bench="line", lock_points=LOCK_POINTS[:1])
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


def frequency_worst(corners, frequencies, figure):
    """figure(params, [fref]) at every fref, with each lock point's parameters that bracket it,
    as a list."""
    from model.params import bracket
    return [figure(params, [fref]) for fref in frequencies for params in bracket(corners, fref)]


def model_bench(env):
    """Measures the blocks, prints the line's figures, and runs the model at this corner."""
    import model
    from model import analysis
    from model.params import ParameterError, by_frequency

    record = measure_blocks(env)
    (Path(env["dir"]) / RESULT).write_text(json.dumps(record, indent=1) + "\n")
    rows, _ = line_rows(record)
    # the model prints its own loop gains, over lock points with the duty loop settled too
    print_rows([row for row in rows if not row[0].startswith("gain_")])
    print_cpu(record)
    try:
        corners = by_frequency(record, env["corner"])
        started = time.monotonic()
        lock = max(frequency_worst(corners, analysis.FREQUENCIES, analysis.worst_lock_cycles))

        def gains(params, frequencies):
            return [params.loop_gain(band, analysis.lock_vctrl(params, band, 1 / fref, vc1), up)
                    for fref, band, vc1 in analysis.lock_points(params, frequencies) for up in (True, False)]
        every_gain = sum(frequency_worst(corners, analysis.FREQUENCIES, gains), [])
        bandwidth = max(frequency_worst(corners, analysis.FREQUENCIES, analysis.bandwidth_ratio))
        duty = {fref: abs(analysis.settled_duty(params, fref, 0.6) - 0.5) * 100 for fref, params in corners.items()}
        seconds = time.monotonic() - started
    except (ParameterError, analysis.ModelError) as error:
        raise BenchError(f"model: {error}") from None

    print(f"lock_cycles = {lock}")
    print(f"bw_ratio = {bandwidth:.4f}")
    # the specification's row holds at 60% input and at 300 MHz, so it takes the worse of both ends
    print(f"duty_err_pct = {max(duty.values()):.3f}")
    for fref, error in sorted(duty.items()):
        print(f"duty_err_{fref / 1e6:.0f}_pct = {error:.3f}")
    print(f"gain_max = {max(every_gain):.4f}")
    print(f"gain_min = {min(every_gain):.4f}")
    print(f"cap_vctrl_pf = {record['pump']['cap'] * 1e12:.4f}")
    print(f"cap_vc1_pf = {record['dpump']['cap'] * 1e12:.4f}")
    for fref in sorted(corners, reverse=True):
        point = lock_point(record, fref)
        suffix = "" if fref == LOCK_FREQUENCY else f"_{fref / 1e6:.0f}"
        print(f"trim_band{suffix} = {point['band']}")
        print(f"trim_vctrl{suffix}_v = {point['vctrl']:.4f}")
        for key in ("g", "p", "q", "first_half", "second_half", "duty_point", "set_path"):
            print(f"{key}{suffix}_ps = {point['paths'][key] * 1e12:.2f}")
        print(f"handoff_step{suffix}_ps = {point['handoff_step'] * 1e12:.2f}")
    print(f"output_skew_ps = {record['output_skew'] * 1e12:.2f}")
    print(f"model_s = {seconds:.1f}")
    sys.stdout.flush()

    ready = frequency_worst(corners, analysis.FREQUENCIES,
                            lambda params, frequencies: worst_ready_cycles(params, frequencies, analysis.DUTIES))
    print(f"ready_cycles = {max(ready)}")
    for fref, params in sorted(corners.items(), reverse=True):
        band = analysis.search_band(params, 1 / fref)
        if band is None:
            raise BenchError(f"no band passes the search at {fref / 1e6:.0f} MHz")
        suffix = "" if fref == LOCK_FREQUENCY else f"_{fref / 1e6:.0f}"
        try:
            print(f"duty_gain{suffix} = {analysis.duty_gain(params, band, fref):.4g}")
        except analysis.ModelError as error:
            raise BenchError(f"model: {error}") from None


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
