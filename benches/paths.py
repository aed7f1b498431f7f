"""Gate delays of the pulse-width loop: line gate g, reset path q and set path p."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runner import BenchError, defined_subcircuits, environment, kit_cells, run_ngspice  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402

EDGE = 50e-12
LOCK_PERIOD = 1 / 600e6
SIGNALS = ("v(rxo)", "v(line_g)", "v(t4)", "v(tc)", "v(clk_corr)")
# the replica detector's set pulse and output, for the set path and the hand-off step, and
# tap 8 for the line's two halves
REPLICA_SIGNALS = ("v(p8r)", "v(fb_rep)", "v(t8)")
LOAD_CELLS = ["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1"]
LEVELS = tuple(Path(__file__).resolve().parent.parent / "spice" / name for name in ("dll_core.sp", "pwcl.sp"))
# nets of the front (receiver, start_ctl, the line's ports) and of the detectors after the line
FRONT_NETS = ("rxo", "refm", "ref_g", "fb_g", "line_g", "t4", "t8", "tc", "tr")
BACK_NETS = ("p4", "p8", "p8r", "clk_corr", "fb_rep", "fbm")


def band_levels(band, vdd):
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is outside 0 to 7")
    return [vdd if band >> bit & 1 else 0.0 for bit in range(3)]


def wire_lines(nets, rename=None, levels=LEVELS):
    """The route resistors and capacitors (Rw* and Cw*) of the SPICE levels on the given nets,
    read from the levels themselves so that the decks follow every change there. A net of a
    level is named by rename when it is named differently in the deck, and vss is ground."""
    rename = rename or {}
    lines = []
    for path in levels:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"the wire loads can't be read: {error}") from None
        for line in text.splitlines():
            if not re.match(r"(?i)^[CR]w", line):
                continue
            found = re.match(r"(?i)^([CR]w\S*)\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d+)?(?:[fpnum]|e-?\d+)?)\s*(?:\*.*)?$", line)
            if not found:
                raise BenchError(f"{Path(path).name}: a wire load the decks can't read: {line!r}")
            name, first, second, value = found.groups()
            ends = ["0" if node.lower() in ("vss", "0") else rename.get(node, node) for node in (first, second)]
            if name[0].upper() == "C" and ends[1] == "0" and ends[0] in nets:
                lines.append(f"{name}_{Path(path).stem} {ends[0]} 0 {value}")
            elif name[0].upper() == "R" and ends[1] in nets:
                lines.append(f"{name}_{Path(path).stem} {ends[0]} {ends[1]} {value}")
    return lines


def pwcl_lines(force="force"):
    """Pulse generators and both detectors with the loop's own wire loads, as pwcl and dll_core place them."""
    loads = wire_lines(BACK_NETS + (force,), {"force": force})
    for net in ("p8", "p8r", "clk_corr", "fb_rep"):
        if not any(line.split()[1] == net for line in loads if line.startswith("C")):
            raise BenchError(f"no wire load on {net} in {', '.join(Path(level).name for level in LEVELS)}")
    return [
        "xpg8 tc p8 vdd 0 pgen",
        "xpgr tr p8r vdd 0 pgen",
        f"xhtd p8 t4 {force} vctrl b0 b1 b2 clk_corr vdd 0 htd",
        f"xhtdr p8r p4 {force} vctrl b0 b1 b2 fb_rep vdd 0 htd",
        # clk_corr drives gmux and outgate, fb_rep the other gmux input
        "xlc1 lc1 clk_corr vdd 0 sg13g2_inv_1",
        "xlc2 lc2 clk_corr vdd 0 sg13g2_inv_1",
        "xlc3 lc3 clk_corr vdd 0 sg13g2_inv_1",
        "xlc4 lc4 clk_corr vdd 0 sg13g2_inv_1",
        "xlc5 lc5 clk_corr vdd 0 sg13g2_inv_1",
        "xlf1 lf1 fb_rep vdd 0 sg13g2_inv_1",
        "xlf2 lf2 fb_rep vdd 0 sg13g2_inv_1",
        "xlf3 fbm fb_rep vdd 0 sg13g2_buf_1",
        *loads,
    ]


def front_lines(vdd, source):
    """Receiver, its loads, start control and the line, as in dll_core."""
    loads = wire_lines(FRONT_NETS)
    for net in ("rxo", "line_g", "t4", "tc", "tr"):
        if not any(line.split()[1] == net for line in loads):
            raise BenchError(f"no wire load on {net} in {', '.join(Path(level).name for level in LEVELS)}")
    return [
        f"vsrc src 0 {source}",
        "xdrv rin src vdd 0 sg13g2_buf_4",
        "xrx rin rxo vdd 0 rx",
        # the receiver also drives both gmux inputs of the reference path and the divider
        "xlr1 lr1 rxo vdd 0 sg13g2_inv_1",
        "xlr2 lr2 rxo vdd 0 sg13g2_inv_1",
        "xlr3 lr3 rxo vdd 0 sg13g2_inv_1",
        "xlr4 refm rxo vdd 0 sg13g2_buf_1",
        "xstart refm rxo fbm t4 preset ref_g line_g fb_g early vdd 0 start_ctl",
        "xline line_g t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd 0 vcdl",
        *loads,
    ]


def pqg_deck(env, data_file, band, vctrl, vc1, lock_period, duty_in=0.5):
    """Three line cycles at 1.5 times the lock period, with an input pulse duty_in of the lock
    period wide.

    The detectors are held low through the first cycle, whose edges are slower
    than the rest, and let go as the second begins. Its trimmed-cell edge then
    sets clk_corr whatever the hold-off, and the third tap 4 edge resets it.
    The input pulse brings tap 4 low again before the reset is armed.
    """
    vdd = float(env["vdd"])
    b0, b1, b2 = band_levels(band, vdd)
    defined = defined_subcircuits(env["netlist"])
    period = 1.5 * lock_period
    start = 0.2e-9
    release = start + 2 * period
    # the receiver and the gate come before the line, so the last cycle runs past one lock period
    stop = start + 3 * period + 1.3 * lock_period
    source = f"pulse(0 {vdd} {start:.4e} {EDGE} {EDGE} {duty_in * lock_period - EDGE:.4e} {period:.4e})"
    return "\n".join([
        "* line gate, reset and set paths of the pulse-width loop",
        f".include {env['header']}",
        f".include {env['netlist']}",
        kit_cells(LOAD_CELLS + ["sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_dfrbp_1"], defined),
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.4f}",
        f"vvc1 vc1 0 {vc1:.4f}",
        f"vb0 b0s 0 {b0}",
        f"vb1 b1s 0 {b1}",
        f"vb2 b2s 0 {b2}",
        "xb0 b0 b0s vdd 0 sg13g2_buf_1",
        "xb1 b1 b1s vdd 0 sg13g2_buf_1",
        "xb2 b2 b2s vdd 0 sg13g2_buf_1",
        f"vpre pres 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)",
        "xpre preset pres vdd 0 sg13g2_buf_1",
        f"vfrc frcs 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)",
        "xfrc force frcs vdd 0 sg13g2_buf_1",
        *front_lines(vdd, source),
        *pwcl_lines(),
        # KLU, as in the line decks
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # a 10 ps ceiling on the step keeps g, q and p within 1 ps of a 4 ps one, at half the time
        f"tran 4p {stop:.4e} 0 10p",
        f"wrdata {data_file} " + " ".join(SIGNALS + REPLICA_SIGNALS),
        ".endc",
        ".end",
    ])


def first_after(edges, time_s, name):
    later = edges[edges > time_s]
    if later.size == 0:
        raise BenchError(f"no {name} edge after {time_s:.4e} s")
    return float(later[0])


def last_before(edges, time_s, name):
    earlier = edges[edges <= time_s]
    if earlier.size == 0:
        raise BenchError(f"no {name} edge before {time_s:.4e} s")
    return float(earlier[-1])


def path_delays(wave, vdd, limit=1e-9):
    """g, q and p in seconds from the waveforms of pqg_deck.

    p runs from the trimmed cell's rise after line_g's second rising edge to the
    clk_corr rise after it. g is timed at line_g's third rising edge from the
    receiver's rise before it, and q from the tap 4 rise after it to clk_corr's fall.
    """
    level = vdd / 2
    missing = [name for name in ("time",) + SIGNALS if name not in wave]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the waveforms")
    time_s = wave["time"]
    edges = {}
    for name in SIGNALS:
        for edge in ("rise", "fall"):
            edges[name, edge] = crossings(time_s, wave[name], level, edge)

    gate_rises = edges["v(line_g)", "rise"]
    if gate_rises.size < 3:
        raise BenchError(f"line_g rose {gate_rises.size} times, need 3")
    trimmed = first_after(edges["v(tc)", "rise"], gate_rises[1], "trimmed cell rise")
    rise = first_after(edges["v(clk_corr)", "rise"], trimmed, "clk_corr rise")

    gate = float(gate_rises[2])
    receiver = last_before(edges["v(rxo)", "rise"], gate, "receiver rise")
    tap = first_after(edges["v(t4)", "rise"], gate, "tap 4 rise")
    fall = first_after(edges["v(clk_corr)", "fall"], tap, "clk_corr fall")

    delays = {"g": gate - receiver, "q": fall - tap, "p": rise - trimmed}
    for name, value in delays.items():
        if not 0 < value < limit:
            raise BenchError(f"{name} = {value:.4e} s is outside 0 to {limit:.1e} s")
    delays["duty_point"] = delays["g"] + 2 * delays["q"] - delays["p"]
    return delays


def line_halves(wave, vdd, limit=5e-9):
    """Line input to tap 4 and tap 4 to tap 8 at line_g's third rising edge, in s, the edge
    that path_delays times g and q on."""
    level = vdd / 2
    missing = [name for name in ("time", "v(line_g)", "v(t4)", "v(t8)") if name not in wave]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the waveforms")
    gates = crossings(wave["time"], wave["v(line_g)"], level, "rise")
    if gates.size < 3:
        raise BenchError(f"line_g rose {gates.size} times, need 3")
    tap = first_after(crossings(wave["time"], wave["v(t4)"], level, "rise"), gates[2], "tap 4 rise")
    end = first_after(crossings(wave["time"], wave["v(t8)"], level, "rise"), tap, "tap 8 rise")
    first, second = tap - float(gates[2]), end - tap
    for name, value in (("line_g to tap 4", first), ("tap 4 to tap 8", second)):
        if not 0 < value < limit:
            raise BenchError(f"{name} takes {value:.4e} s, outside 0 to {limit:.1e} s")
    return first, second


def run_paths(env, folder, band=0, vctrl=None, vc1=None, lock_period=LOCK_PERIOD, duty_in=0.5, name="paths"):
    """Build and run one deck and return its waveforms, replica detector included.

    env holds header, netlist and vdd (the SIGNOFF_ values). The line runs at
    band and vctrl (mid-supply unless given) with the trimmed cell at vc1
    (vdd/2 unless given). lock_period is the period that this band and vctrl
    lock to, near enough: the deck runs at 1.5 times it.
    """
    for key in ("header", "netlist", "vdd"):
        if key not in env:
            raise BenchError(f"environment has no {key}")
    vdd = float(env["vdd"])
    vctrl = vdd / 2 if vctrl is None else vctrl
    vc1 = vdd / 2 if vc1 is None else vc1
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    deck.write_text(pqg_deck(env, data.name, band, vctrl, vc1, lock_period, duty_in))
    run_ngspice(deck, folder / f"{name}.log")
    return read_wrdata(data, SIGNALS + REPLICA_SIGNALS)


def measure_pqg(env, folder, band=0, vctrl=None, vc1=None, lock_period=LOCK_PERIOD, duty_in=0.5, name="paths"):
    """g, q, p and the duty point g + 2q - p in seconds, from run_paths."""
    wave = run_paths(env, folder, band, vctrl, vc1, lock_period, duty_in, name)
    return path_delays(wave, float(env["vdd"]))


if __name__ == "__main__":
    env = environment()
    for key, value in measure_pqg(env, env["dir"]).items():
        print(f"{key}_ps = {value * 1e12:.1f}")
