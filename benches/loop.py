#!/usr/bin/env python3
"""Loop bench: the whole transistor DLL at 600 MHz with 30% input duty.

We first measure the open feedback path at this corner (band, vctrl and vc1 for
lock and 50% duty), then start the loop from those values with a phase error,
flag lock, hand off to the corrected clock, let the duty loop settle and step
the reference phase. The control steps come from the deck at fixed times.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (average_power, crossings, duty_cycles, phase_error,  # noqa: E402
                     pulse_widths, read_wrdata, tie_pp)

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FREF = 600e6
PERIOD = 1 / FREF
DUTY_IN = 0.30
EDGE = 50e-12
# 600 MHz locks in the lower half of the bands at every corner
BANDS = range(5)

# run plan, in reference cycles
PRESET_END = 1.0e-9
SEL_CYCLE = 60
ENABLE_CYCLE = 70
STEP_CYCLE = 150
STEP = 50e-12
CYCLES = 210
TIMING_CYCLES = 10
SETTLED = 30
LIMIT_MINUTES = 45


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is not set") from None


def kit_cells(names, defined):
    """Subcircuits of the kit's standard cells that the deck uses and the netlist lacks."""
    text = KIT_CELLS.read_text()
    blocks = []
    for name in names:
        if name.lower() in defined:
            continue
        found = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)
        if not found:
            raise BenchError(f"no {name} in {KIT_CELLS}")
        blocks.append(found[0])
    return "\n".join(blocks)


def defined_subcircuits(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def run_ngspice(deck_path, log_path):
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                          stdout=log_path.open("w"), stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    log = log_path.read_text(errors="replace")
    # a failed measure is an answer here, so only a dead run counts
    if done.returncode != 0 or re.search(r"(?m)(simulation\(s\) aborted|Timestep too small|interrupted due to error|no such command|no such vector)", log):
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck_path.name}:\n{tail}")
    return log, seconds


def includes(env, extra=""):
    defined = defined_subcircuits(env["netlist"])
    return "\n".join([
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/vcdl.sp'}",
        f".include {ROOT / 'spice/pwcl.sp'}",
        extra,
        kit_cells(["sg13g2_buf_4", "sg13g2_buf_2", "sg13g2_buf_1"], defined),
    ])


def band_levels(band, vdd):
    return [vdd if band >> bit & 1 else 0.0 for bit in range(3)]


# open feedback path

def path_deck(env, vdd, points, period, duty_in, with_duty):
    """One deck that runs the open feedback path at every (band, vctrl, vc1) point.

    The line input is the reference through a kit buffer, so the measured delay is
    line input to the replica htd output, the feedback that the detector sees
    before hand-off. clk_corr's duty is taken from the same run.
    """
    lines = [
        "* open feedback path",
        includes(env),
        ".param vc=0.6 vt=0.6 bz=0 bo=0 bt=0",
        f"vdd vdd 0 {vdd}",
        f"vsrc src 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {duty_in * period - EDGE} {period})",
        "xdrv lin src vdd 0 sg13g2_buf_4",
        "vctrl vctrl 0 {vc}",
        "vvc1 vc1 0 {vt}",
        "vb0 b0 0 {bz}",
        "vb1 b1 0 {bo}",
        "vb2 b2 0 {bt}",
        "vlow low 0 0",
        # force clears both htd at the start, as preset does in the loop
        f"vfrc frc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)",
        "xline lin t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd 0 vcdl",
        "xpwcl t4 tc frc vctrl b0 b1 b2 clk_corr low idp vmid vc1 clk_corr p4 vdd 0 pwcl",
        "Ridp idp 0 60k",
        "Rvmid vmid vc1 100",
        "xpgenr tr p8r vdd 0 pgen",
        "xhtdr p8r p4 frc vctrl b0 b1 b2 fb_rep vdd 0 htd",
        "Cfbrep fb_rep 0 5f",
        ".control",
        "set num_threads=1",
    ]
    # the starve mirrors settle over the first edges, so a later edge is timed
    settle = 2 if with_duty else 1
    timed = 0.2e-9 + settle * period
    # an odd fraction keeps the end off a source breakpoint, which ngspice can fail on
    stop = timed + (4.37 if with_duty else 0.87) * period
    for index, (band, vctrl, vc1) in enumerate(points):
        b0, b1, b2 = band_levels(band, vdd)
        lines += [
            f"alterparam vc={vctrl:.4f}", f"alterparam vt={vc1:.4f}",
            f"alterparam bz={b0}", f"alterparam bo={b1}", f"alterparam bt={b2}",
            "reset",
            f"tran 20p {stop:.4e}",
            f"meas tran tin{index} when v(lin)={vdd / 2} rise={settle + 1}",
            f"meas tran tfb{index} when v(fb_rep)={vdd / 2} rise=1 td={timed:.4e}",
        ]
        if with_duty:
            lines += [
                f"meas tran ra{index} when v(clk_corr)={vdd / 2} rise=1 td={timed:.4e}",
                f"meas tran rb{index} when v(clk_corr)={vdd / 2} rise=2 td={timed:.4e}",
                f"meas tran fa{index} when v(clk_corr)={vdd / 2} fall=1 td={timed:.4e}",
                f"meas tran fb{index} when v(clk_corr)={vdd / 2} fall=2 td={timed:.4e}",
                f"echo point {index} $&tin{index} $&tfb{index} $&ra{index} $&rb{index} $&fa{index} $&fb{index}",
            ]
        else:
            lines.append(f"echo point {index} $&tin{index} $&tfb{index} 0 1 0.5 0.5")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def measure_path(env, vdd, points, name, period=5e-9, duty_in=0.5, with_duty=False):
    """Delay at a long input period, where no feedback edge can be taken for another's,
    and clk_corr's duty, which needs the real period."""
    folder = Path(env["dir"])
    deck = folder / f"{name}.sp"
    deck.write_text(path_deck(env, vdd, points, period, duty_in, with_duty))
    log, _ = run_ngspice(deck, folder / f"{name}.log")
    results = {}
    for index, *values in re.findall(r"(?m)^point (\d+)" + 6 * r" (\S+)", log):
        try:
            tin, tfb, rise_a, rise_b, fall_a, fall_b = map(float, values)
        except ValueError:
            continue
        fall = fall_a if fall_a > rise_a else fall_b
        results[int(index)] = {"delay": tfb - tin, "duty": (fall - rise_a) / (rise_b - rise_a) if with_duty else None}
    if not results:
        raise BenchError(f"{name}: no path point measured anything; see {name}.log")
    return [results.get(index) for index in range(len(points))]


def choose_preset(env, vdd):
    """Band and vctrl that lock 600 MHz nearest the middle of the window, and vc1 for 50% duty."""
    low, high = 0.35, vdd - 0.35
    vmid = vdd / 2
    grid = np.linspace(low + 0.05, high, 5)
    points = [(band, float(vctrl), vmid) for band in BANDS for vctrl in grid]
    found = measure_path(env, vdd, points, "path_bands")
    best = None
    for band in BANDS:
        rows = [(vctrl, result["delay"]) for (each, vctrl, _), result in zip(points, found) if each == band and result]
        # T falls as vctrl rises: find two neighbours that bracket the period
        for (v1, t1), (v2, t2) in zip(rows, rows[1:]):
            if t2 < PERIOD <= t1:
                vctrl_lock = v1 + (t1 - PERIOD) / (t1 - t2) * (v2 - v1)
                margin = min(vctrl_lock - low, high - vctrl_lock)
                if best is None or margin > best[2]:
                    best = (band, vctrl_lock, margin)
    if best is None:
        raise BenchError("no band locks 600 MHz with vc1 at vmid; see path_bands.log")
    band, vctrl_lock = best[:2]

    # duty against vc1 at the lock vctrl, at the real period, then vctrl again at that vc1
    trims = [low + 0.1, vmid, high - 0.05]
    rows = measure_path(env, vdd, [(band, vctrl_lock, vc1) for vc1 in trims], "path_trim", PERIOD, DUTY_IN, with_duty=True)
    measured = [(vc1, row["duty"]) for vc1, row in zip(trims, rows) if row]
    if len(measured) < 2 or rows[1] is None:
        raise BenchError(f"the trim points of band {band} did not measure; see path_trim.log")
    volts, duties = np.array(measured).T
    order = np.argsort(duties)
    vc1_lock = float(np.clip(np.interp(0.5, duties[order], volts[order]), low, high))
    duties = [row["duty"] if row else float("nan") for row in rows]
    near = [vctrl_lock - 0.04, vctrl_lock + 0.04]
    rows = measure_path(env, vdd, [(band, vctrl, vc1_lock) for vctrl in near], "path_final")
    if None in rows:
        raise BenchError("the final path points did not both measure; see path_final.log")
    slope = (rows[0]["delay"] - rows[1]["delay"]) / 0.08
    vctrl_final = float(near[0] + (rows[0]["delay"] - PERIOD) / slope)
    return {"band": band, "vctrl": vctrl_final, "vc1": vc1_lock, "kdl": slope, "duty_vmid": duties[1]}


# closed loop

def loop_deck(env, vdd, preset, cycles, data_file, uic=False):
    b0, b1, b2 = band_levels(preset["band"], vdd)
    # a slow start makes the feedback late, so the loop has a real phase error to remove
    vctrl_start = preset["vctrl"] - 100e-12 / preset["kdl"]
    stop = cycles * PERIOD
    start = 0.2e-9
    step_at = start + STEP_CYCLE * PERIOD + DUTY_IN * PERIOD + 0.3e-9

    def at_cycle(cycle):
        return start + cycle * PERIOD + 0.6 * PERIOD

    def step_source(name, node, time_s):
        return f"{name} {node} 0 pwl(0 0 {time_s:.4e} 0 {time_s + 50e-12:.4e} {vdd})"

    return "\n".join([
        "* DLL loop, transistors, 600 MHz, 30% input",
        includes(env, f".include {ROOT / 'spice/dll_core.sp'}"),
        f"vdd vdd 0 {vdd}",
        f"vddx vddx 0 {vdd}",
        # reference with a phase step: two sources, switched while both are low
        f"vs1 s1 0 pulse(0 {vdd} {start} {EDGE} {EDGE} {DUTY_IN * PERIOD - EDGE} {PERIOD})",
        f"vs2 s2 0 pulse(0 {vdd} {start + STEP} {EDGE} {EDGE} {DUTY_IN * PERIOD - EDGE} {PERIOD})",
        f"bsel src 0 v=time < {step_at:.4e} ? v(s1) : v(s2)",
        "xref ref_in src vddx 0 sg13g2_buf_4",
        # control lines through kit buffers
        f"vpre pre_s 0 pwl(0 {vdd} {PRESET_END:.4e} {vdd} {PRESET_END + 50e-12:.4e} 0)",
        step_source("vsel", "sel_s", at_cycle(SEL_CYCLE)),
        step_source("voe", "oe_s", at_cycle(ENABLE_CYCLE)),
        f"vcpen cpen_s 0 {vdd}",
        "vmis mis_s 0 0",
        f"vb0 b0_s 0 {b0}",
        f"vb1 b1_s 0 {b1}",
        f"vb2 b2_s 0 {b2}",
        "xc1 preset pre_s vddx 0 sg13g2_buf_1",
        "xc2 sel_corr sel_s vddx 0 sg13g2_buf_1",
        "xc3 out_en oe_s vddx 0 sg13g2_buf_1",
        "xc4 pwcl_en oe_s vddx 0 sg13g2_buf_1",
        "xc5 cp_en cpen_s vddx 0 sg13g2_buf_1",
        "xc6 missing mis_s vddx 0 sg13g2_buf_1",
        "xc7 b0 b0_s vddx 0 sg13g2_buf_1",
        "xc8 b1 b1_s vddx 0 sg13g2_buf_1",
        "xc9 b2 b2_s vddx 0 sg13g2_buf_1",
        "xdll ref_in clk_out clk_div preset cp_en sel_corr out_en pwcl_en missing b0 b1 b2",
        "+ early lock_det vctrl vc1 clk_corr vdd 0 dll_core",
        "Cload clk_out 0 200f",
        "Cdiv clk_div 0 10f",
        f".ic v(vctrl)={vctrl_start:.4f} v(vc1)={preset['vc1']:.4f}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran 16p {stop:.4e}" + " uic" * uic,
        "rusage all",
        f"wrdata {data_file} v(xdll.ref_g) v(xdll.fb_g) v(xdll.fbm) v(clk_out) v(clk_corr) v(vctrl) v(vc1) v(lock_det) v(early) i(vdd) v(sel_corr) v(out_en)",
        ".endc",
        ".end",
    ])


def run_loop(env, vdd, preset, cycles, name, uic=False):
    folder = Path(env["dir"])
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    deck.write_text(loop_deck(env, vdd, preset, cycles, data.name, uic))
    _, seconds = run_ngspice(deck, folder / f"{name}.log")
    return read_wrdata(data), seconds


def nearest_offsets(ref_edges, fb_edges):
    """fb - ref for each reference edge, against the feedback edge nearest to it."""
    return np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in ref_edges])


def loop_figures(wave, vdd):
    t = wave["time"]
    level = vdd / 2
    end = t[-1]
    window = (end - SETTLED * PERIOD, end)
    ref = crossings(t, wave["v(xdll.ref_g)"], level, "rise")
    fb = crossings(t, wave["v(xdll.fb_g)"], level, "rise")

    def within(edges, lo, hi):
        return edges[(edges >= lo) & (edges <= hi)]

    step_at = STEP_CYCLE * PERIOD
    settled_ref = within(ref, step_at - SETTLED * PERIOD, step_at)
    settled_fb = within(fb, step_at - SETTLED * PERIOD + PERIOD / 2, step_at)
    offset = phase_error(settled_ref, settled_fb, PERIOD)

    sel_at = SEL_CYCLE * PERIOD + 0.2e-9 + 0.6 * PERIOD
    before = phase_error(within(ref, sel_at - 10 * PERIOD, sel_at), within(fb, sel_at - 10 * PERIOD + PERIOD / 2, sel_at), PERIOD)
    after = phase_error(within(ref, sel_at + 2 * PERIOD, sel_at + 10 * PERIOD), within(fb, sel_at + 2 * PERIOD, sel_at + 10 * PERIOD), PERIOD)

    out = wave["v(clk_out)"]
    mask = (t >= window[0]) & (t <= window[1])
    duty = float(np.mean(duty_cycles(t[mask], out[mask], level)))
    out_rises = within(crossings(t, out, level, "rise"), *window)
    jitter = tie_pp(out_rises)

    enable_at = ENABLE_CYCLE * PERIOD + 0.2e-9 + 0.6 * PERIOD
    after_enable = t >= enable_at
    high, low = pulse_widths(t[after_enable], out[after_enable], level)
    feedback = wave["v(xdll.fbm)"]
    around_sel = (t >= sel_at - 5 * PERIOD) & (t <= sel_at + 10 * PERIOD)
    fb_high, fb_low = pulse_widths(t[around_sel], feedback[around_sel], level)
    narrowest = min(np.min(high), np.min(low), np.min(fb_high), np.min(fb_low))

    # Lock is judged from the loop itself: every detector feedback edge of the last
    # cycles within T/16 of its reference edge, and vctrl inside the pump's window.
    # lock_det, the IP's own flag, is reported beside it.
    lock = wave["v(lock_det)"][mask]
    vctrl = wave["v(vctrl)"][mask]
    last_ref = within(ref, *window)
    worst_edge = float(np.max(np.abs(nearest_offsets(last_ref, fb))))
    held = worst_edge < PERIOD / 16 and 0.35 <= np.min(vctrl) and np.max(vctrl) <= vdd - 0.35
    power = average_power(t, wave["i(vdd)"], vdd, *window)

    # phase step response: feedback edge offsets, cycle by cycle, after the step
    step_time = STEP_CYCLE * PERIOD + 0.2e-9
    response = nearest_offsets(within(ref, step_time, step_time + 60 * PERIOD), fb)
    return {
        "locked": int(held),
        "worst_edge_ps": worst_edge * 1e12,
        "lock_det_held": int(bool(np.all(lock > level))),
        "phase_err_ps": abs(offset) * 1e12,
        "phase_offset_ps": offset * 1e12,
        "handoff_step_ps": (after - before) * 1e12,
        "duty_pct": duty * 100,
        "duty_err_pct": abs(duty - 0.5) * 100,
        "dj_pp_ps": jitter * 1e12,
        "min_pulse_pct": narrowest / PERIOD * 100,
        "power_mw": power * 1e3,
        "vctrl_end_v": float(np.mean(vctrl)),
        "vc1_end_v": float(np.mean(wave["v(vc1)"][mask])),
        "early": int(wave["v(early)"][-1] > level),
    }, response


def main():
    env = environment()
    vdd = float(env["vdd"])
    if sys.argv[1:] == ["model"]:
        from blocks import model_bench
        model_bench(env)
        return
    preset = choose_preset(env, vdd)
    print(f"band = {preset['band']}")
    print(f"vctrl_preset_v = {preset['vctrl']:.4f}")
    print(f"vc1_preset_v = {preset['vc1']:.4f}")
    print(f"kdl_nsv = {preset['kdl'] * 1e9:.4f}")
    print(f"path_duty_vmid_pct = {preset['duty_vmid'] * 100:.2f}")

    # At slow the operating point can fail to converge. The run then starts from
    # the preset voltages with every other node at 0 V, and preset clears the
    # state during its first nanosecond.
    uic = False
    try:
        _, seconds = run_loop(env, vdd, preset, TIMING_CYCLES, "loop_ten")
    except BenchError:
        log = (Path(env["dir"]) / "loop_ten.log").read_text(errors="replace")
        if not re.search(r"initial timepoint|Transient op failed", log):
            raise
        uic = True
        _, seconds = run_loop(env, vdd, preset, TIMING_CYCLES, "loop_ten", uic)
    print(f"uic = {int(uic)}")
    # the operating point is paid once, so only the transient scales with the cycles
    log = (Path(env["dir"]) / "loop_ten.log").read_text(errors="replace")
    transient = float(re.search(r"(?m)^Transient analysis time = (\S+)", log)[1])
    projected = seconds + transient * (CYCLES / TIMING_CYCLES - 1)
    print(f"ten_cycles_s = {seconds:.1f}")
    print(f"projected_run_min = {projected / 60:.1f}")
    if projected > LIMIT_MINUTES * 60:
        raise BenchError(f"{CYCLES} cycles would take {projected / 60:.0f} minutes; the two-run form is not built yet")

    wave, seconds = run_loop(env, vdd, preset, CYCLES, "loop", uic)
    print(f"run_s = {seconds:.1f}")
    figures, response = loop_figures(wave, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    (Path(env["dir"]) / "step_response.txt").write_text("\n".join(f"{value:.4e}" for value in response) + "\n")
    plot_lock(wave, vdd, Path(env["dir"]) / "loop_lock.png", env["corner"])


def plot_lock(wave, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = wave["time"]
    ref = crossings(t, wave["v(xdll.ref_g)"], vdd / 2, "rise")
    fb = crossings(t, wave["v(xdll.fb_g)"], vdd / 2, "rise")
    errors = list(zip(ref, nearest_offsets(ref, fb)))
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    axes[0].plot(t * 1e9, wave["v(vctrl)"], label="vctrl")
    axes[0].plot(t * 1e9, wave["v(vc1)"], label="vc1")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="best", fontsize=8)
    axes[1].plot([edge * 1e9 for edge, _ in errors], [error * 1e12 for _, error in errors], ".", markersize=2)
    axes[1].set_ylabel("fb - ref (ps)")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylim(-300, 300)
    for axis in axes:
        for cycle, label in ((SEL_CYCLE, "hand-off"), (ENABLE_CYCLE, "duty loop on"), (STEP_CYCLE, "phase step")):
            axis.axvline((0.2e-9 + cycle * PERIOD) * 1e9, color="grey", linewidth=0.5)
    axes[0].set_title(f"Transistor loop, 600 MHz, 30% input, {corner} corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
