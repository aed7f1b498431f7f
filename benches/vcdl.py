#!/usr/bin/env python3
"""Delay line alone: stage delay of every band at both ends of the pump's compliance window."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossings, read_wrdata  # noqa: E402
from runner import CPU_SECONDS, BenchError, defined_subcircuits, environment, kit_cells, run_ngspice  # noqa: E402

STAGES = 8
BANDS = range(8)
SPAN = (208e-12, 417e-12)
WINDOW_MARGIN = 0.35
DRIVER = "sg13g2_buf_1"
EDGE = 50e-12
START = 0.5e-9
PULSES = 3
PARALLEL = 2
# Trap with a tight truncation error under a 100 ps ceiling: within 0.7% of a 2 ps step on
# band 0 at typ, where the default tolerance read 8% slow.
STEP = 100e-12
TRTOL = 1

# Timed to t8, not tc: the row is the line alone, and tc adds the trimmed cell, whose delay
# the duty loop moves with vc1.
LAUNCH = "v(in)"
ARRIVAL = "v(t8)"

# the next stages of the core, as capacitors
LOADS = {
    # start_ctl's gate on line_g
    "in": 20e-15,
    # route to start_ctl, its input, two detector resets and the route between them
    "t4": 22e-15,
    # one pulse generator's input each
    "tc": 6e-15,
    "tr": 6e-15,
}

# the last two timed pulses of a point may differ by this share of the stage delay
SETTLED = 0.02
# an arrival later than this share of the half period leaves the line no time to rest
QUIET = 0.8


def half_period(band):
    """Input half period, about 1.5 times the line delay at the bottom of the window at the
    slow corner (2.2 ns in band 0, 12.6 ns in band 7 on the schematic)."""
    return (3.5 + 2.3 * band) * 1e-9


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


# deck

def subcircuit_ports(netlist_text, cell):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist_text)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return found[1].replace("\n+", " ").split()


def deck_text(env, band, half, data):
    vdd = float(env["vdd"])
    low, top = window(vdd)

    # vctrl starts at the slow end, from the operating point, and steps to the fast end
    # between the two groups of pulses
    step = START + (2 * PULSES - 0.1) * half
    stop = START + 4 * PULSES * half

    bits = {f"b{bit}": "vdd" if band >> bit & 1 else "0" for bit in range(3)}
    nets = {"in": "in", "t4": "t4", "t8": "t8", "tc": "tc", "tr": "tr", "vctrl": "vctrl", "vc1": "vc1",
            "vdd": "vdd", "vss": "0", **bits}
    ports = [port.lower() for port in subcircuit_ports(Path(env["netlist"]).read_text(), "vcdl")]
    if sorted(ports) != sorted(nets):
        raise BenchError(f"vcdl has the ports {' '.join(ports)}, expected {' '.join(nets)}")
    wired = [nets[port] for port in ports]

    lines = [f"vcdl stage delay, band {band}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             kit_cells([DRIVER], defined_subcircuits(env["netlist"])),
             f"vdd vdd 0 {vdd}",
             f"vvc1 vc1 0 {vdd / 2:.4f}",
             f"vctl vctrl 0 pwl(0 {low:.4f} {step:.5e} {low:.4f} {step + 20e-12:.5e} {top:.4f})",
             f"vsrc src 0 pulse(0 {vdd} {START:.4e} {EDGE:.4e} {EDGE:.4e} {half - EDGE:.5e} {2 * half:.5e})",
             f"xdrv in src vdd 0 {DRIVER}",
             f"xline {' '.join(wired)} vcdl"]
    lines += [f"Cload{node} {node} 0 {value:.3e}" for node, value in LOADS.items()]
    lines += [f".option method=trap trtol={TRTOL}",
              ".control", "set num_threads=1", "save v(in) v(t8)",
              f"tran {STEP:.3e} {stop:.5e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} {LAUNCH} {ARRIVAL}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# measurement

def edge_delays(time_s, launch, arrival, level):
    """Launch times, senses and delays of every edge at the line input, each paired with
    the arrival edge of the same sense that follows it before the next launch."""
    edges = sorted([(float(t), "rise") for t in crossings(time_s, launch, level, "rise")] +
                   [(float(t), "fall") for t in crossings(time_s, launch, level, "fall")])
    if not edges:
        raise ValueError("no edge at the line input")
    arrivals = {sense: crossings(time_s, arrival, level, sense) for sense in ("rise", "fall")}
    for sense, times in arrivals.items():
        launched = sum(1 for _, each in edges if each == sense)
        if times.size != launched:
            raise ValueError(f"{times.size} {sense} edges at the line output for {launched} at its input")

    taken = {"rise": 0, "fall": 0}
    result = []
    for index, (start, sense) in enumerate(edges):
        end = edges[index + 1][0] if index + 1 < len(edges) else np.inf
        arrived = arrivals[sense][taken[sense]]
        taken[sense] += 1
        if not start < arrived < end:
            raise ValueError(f"the {sense} edge launched at {start:.4e} s did not arrive before the next launch")
        result.append((start, sense, arrived - start))
    return result


def point_delays(edges, half, points=2, pulses=PULSES):
    """Stage delay at each vctrl point from its last pulse, rise and fall averaged, with the
    rise and fall line delays of that pulse. The first pulse of a point is not timed."""
    if len(edges) != 2 * points * pulses:
        raise ValueError(f"{len(edges)} edges at the line input, expected {2 * points * pulses}")
    late = [delay for _, _, delay in edges if delay > QUIET * half]
    if late:
        raise ValueError(f"a line delay of {max(late):.4e} s leaves the line no rest in a {half:.4e} s half period")

    results = []
    for point in range(points):
        group = edges[2 * pulses * point:2 * pulses * (point + 1)]
        stage = []
        for pulse in range(1, pulses):
            (_, first, rise), (_, second, fall) = group[2 * pulse:2 * pulse + 2]
            if (first, second) != ("rise", "fall"):
                raise ValueError(f"point {point}, pulse {pulse}: edges {first} and {second}, expected rise then fall")
            stage.append(((rise + fall) / 2 / STAGES, rise, fall))
        if len(stage) > 1 and abs(stage[-1][0] - stage[-2][0]) > SETTLED * stage[-1][0]:
            raise ValueError(f"point {point}: the last two pulses give {stage[-2][0]:.4e} and {stage[-1][0]:.4e} s "
                             "a stage, so the line has not settled")
        results.append(stage[-1])
    return results


def cover_pct(ranges, span=SPAN):
    """Share of span, in percent, that the union of the (fastest, slowest) stage delay
    ranges covers."""
    low, high = span
    if not high > low:
        raise ValueError(f"empty span {span}")
    if not ranges:
        raise ValueError("no band range")
    pieces = []
    for fastest, slowest in ranges:
        if not (np.isfinite(fastest) and np.isfinite(slowest)):
            raise ValueError(f"band range ({fastest}, {slowest}) is not a number")
        if fastest > slowest:
            raise ValueError(f"band range ({fastest:.4e}, {slowest:.4e}) runs the wrong way")
        pieces.append((max(fastest, low), min(slowest, high)))

    covered, reach = 0.0, low
    for start, end in sorted(piece for piece in pieces if piece[1] > piece[0]):
        start = max(start, reach)
        if end > start:
            covered += end - start
            reach = end
    return 100 * covered / (high - low)


# bench

def run_band(env, band, half, name):
    folder = Path(env["dir"])
    data = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(env, band, half, data.name))
    run_ngspice(deck, folder / f"{name}.log")
    trace = read_wrdata(data, [LAUNCH, ARRIVAL])
    edges = edge_delays(trace["time"], trace[LAUNCH], trace[ARRIVAL], float(env["vdd"]) / 2)
    bottom, top = point_delays(edges, half)
    return {"bottom": bottom, "top": top}


def measure_band(env, band):
    # The drawn line can run at half the schematic's speed, which the half period does not
    # allow for, so a band whose edges do not fit is run once more at twice the period.
    try:
        return run_band(env, band, half_period(band), f"band{band}")
    except ValueError as error:
        print(f"# band {band}: {error}; run again at twice the period", flush=True)
    try:
        return run_band(env, band, 2 * half_period(band), f"band{band}_long")
    except ValueError as error:
        raise BenchError(f"band {band}: {error}") from None


def main():
    env = environment()
    CPU_SECONDS.clear()
    with ThreadPoolExecutor(PARALLEL) as pool:
        bands = list(pool.map(lambda band: measure_band(env, band), BANDS))

    ranges = [(each["top"][0], each["bottom"][0]) for each in bands]
    print(f"stage_cover_pct = {cover_pct(ranges):.2f}")
    for band, each in zip(BANDS, bands):
        print(f"d_b{band}_vtop_ps = {each['top'][0] * 1e12:.2f}")
        print(f"d_b{band}_v35_ps = {each['bottom'][0] * 1e12:.2f}")

    # line delays of each edge, for a look at the asymmetry
    for band, each in zip(BANDS, bands):
        for end, vctrl in zip(("bottom", "top"), window(float(env["vdd"]))):
            _, rise, fall = each[end]
            print(f"# band {band}, vctrl {vctrl:.2f} V: line rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps")
    print(f"cpu_s = {sum(CPU_SECONDS.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"vcdl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
