#!/usr/bin/env python3
"""Loop bench: the whole DLL on transistors with its logic in d_cosim, 600 MHz and 30% input, started near lock."""

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (ShortDecay, average_power, crossings, decay_agreement_pct, decay_offset,  # noqa: E402
                     duty_cycles, narrowest_phase, read_wrdata, tie_pp)
from runner import ROOT, BenchError, defined_subcircuits, environment, kit_cells, run_ngspice  # noqa: E402

LOGIC_SOURCES = ["benches/cosim/dll_logic_cosim.sv", "rtl/sync2.sv", "rtl/dll_logic.sv"]

FREF = 600e6
PERIOD = 1 / FREF
DUTY_IN = 0.30
EDGE = 50e-12
# preset clears start_ctl and the detectors until RELEASE, before the first reference edge and
# too short for the pump's clamp to move vctrl far
RELEASE = 0.15e-9
FIRST_EDGE = 0.5e-9
# the line starts this much fast, so the first detector event is a feedback edge (early)
PRESET_ERROR = 100e-12

MAIN_CYCLES = 150
FINE_CYCLES = 10
MAIN_STEP = 33e-12
FINE_STEP = 8e-12
# the run stops with the reference high, where the continuation's source can pick it up
STOP_PHASE = 0.15
# The line's first pulse after preset is slow by several stage delays, and the replica detector's
# hold-off then drops the next set pulse. The decay that the model is compared on starts after those
# comparisons and runs up to the hand-off.
START_EDGES = 3
DECAY_CYCLES = 20
SETTLED_CYCLES = 10

WAVES = ["v(xdll.ref_g)", "v(xdll.fb_g)", "v(xdll.fbm)", "v(clk_out)", "v(clk_corr)", "v(vctrl)", "v(vc1)",
         "v(lock_miss)", "v(early)", "i(vdd)", "v(preset)", "v(cp_en)", "v(sel_corr)", "v(out_en)", "v(clk_div)",
         "v(miss_clr)", "v(xdll.line_g)", "v(xdll.fb_rep)"]

# logic outputs, their nodes after the bridge and the core pins their kit buffers drive
CONTROLS = [("preset", "pre_s"), ("cp_en", "cpen_s"), ("sel_corr", "sel_s"), ("out_en", "oe_s"),
            ("pwcl_en", "pe_s"), ("miss_clr", "clr_s"), ("b0", "b0_s"), ("b1", "b1_s"), ("b2", "b2_s")]
DRIVEN = {"vdd", "vddx", "src", "mis_s", "rst", "rdy_s", "boot", *(node for _, node in CONTROLS)}


# reference

def reference_edges(cycles):
    return FIRST_EDGE + PERIOD * np.arange(cycles + 1)


def reference_source(edges, vdd, start=0.0):
    """The reference as a PWL of 50 ps edges and 30% duty, seen from start on. The source
    begins at the level that the reference has at start."""
    waves = [(0.0, 0.0)]
    for rise in edges:
        high = DUTY_IN * PERIOD
        waves += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    times = np.array([t for t, _ in waves])
    levels = np.array([v for _, v in waves])
    points = [(0.0, float(np.interp(start, times, levels)))]
    for t, v in waves:
        if t - start > points[-1][0]:
            points.append((t - start, v))
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vref src 0 pwl({body})"


# decks

def core_lines(env, vdd, sources):
    defined = defined_subcircuits(env["netlist"])
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/pwcl.sp'}",
        f".include {ROOT / 'spice/dll_core.sp'}",
        kit_cells(["sg13g2_buf_4", "sg13g2_buf_2", "sg13g2_buf_1", "sg13g2_or2_1"], defined),
        f"vdd vdd 0 {vdd}",
        f"vddx vddx 0 {vdd}",
        "xref ref_in src vddx 0 sg13g2_buf_4",
        *sources,
        "vmis mis_s 0 0",
        "xc0 missing mis_s vddx 0 sg13g2_buf_1",
        # boot holds preset through the operating point, so every latch of the core starts cleared
        "xcpreset preset pre_s boot vddx 0 sg13g2_or2_1",
        *(f"xc{pin} {pin} {node} vddx 0 sg13g2_buf_1" for pin, node in CONTROLS if pin != "preset"),
        "xdll ref_in clk_out clk_div preset cp_en sel_corr out_en pwcl_en miss_clr missing b0 b1 b2",
        "+ early lock_miss vctrl vc1 clk_corr vdd 0 dll_core",
        "Cload clk_out 0 200f",
        "Cdiv clk_div 0 10f",
    ]


def logic_sources(vdd, vvp):
    """Reset, the logic in d_cosim and its bridges. Bridge edges are set, since XSPICE defaults to 1 ns."""
    outputs = " ".join(node for _, node in CONTROLS)
    return [
        f"vrst rst 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 20e-12:.4e} {vdd})",
        f"vboot boot 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 20e-12:.4e} 0)",
        "abits [%v(clk_div) %v(rst) %v(early) %v(lock_miss)] [clk_div_d rst_d early_d miss_d] bits",
        f".model bits adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "alogic [clk_div_d rst_d early_d miss_d] [pre_d cpen_d sel_d oe_d pe_d clr_d b0_d b1_d b2_d rdy_d] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"alevels [pre_d cpen_d sel_d oe_d pe_d clr_d b0_d b1_d b2_d rdy_d] [{outputs} rdy_s] levels",
        f".model levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        # XSPICE lowers trtol to 1 when the deck has A devices, which only adds steps here since
        # no analog code model is in the deck, so the default of 7 is kept
        ".option xtrtol=7",
    ]


def main_stop():
    return reference_edges(MAIN_CYCLES)[-1] + STOP_PHASE * PERIOD


def main_deck(env, vdd, vvp, vctrl, vc1, data_file, names=None):
    """The run with the logic from its short preset. Without node names it stops after two steps
    and lists the nodes; with them it echoes each one's last value for the continuation."""
    stop = main_stop() if names is not None else 2 * MAIN_STEP
    lines = [
        "* DLL loop with its logic on transistors, 600 MHz, 30% input, started near lock",
        *core_lines(env, vdd, [reference_source(reference_edges(MAIN_CYCLES + 1), vdd), *logic_sources(vdd, vvp)]),
        # the operating point is taken under preset with these two held, so every other node
        # starts from its own DC level
        f".ic v(vctrl)={vctrl:.5f} v(vc1)={vc1:.5f}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        # KLU ran the fine cycles 11% faster than the default solver, with the same edges to 1 fs
        "option klu",
        f"tran {MAIN_STEP * 1e12:.0f}p {stop:.6e}",
        "rusage all",
    ]
    if names is None:
        lines.append("display")
    else:
        lines += [f"wrdata {data_file} {' '.join(WAVES)}", "let last = length(time) - 1"]
        for name in names:
            lines += [f"let final = v({name})[last]", f"echo state {name} $&final"]
    return "\n".join(lines + [".endc", ".end"])


def fine_deck(env, vdd, states, data_file):
    """FINE_CYCLES more cycles at an 8 ps step, from every node of the run's last state, with the
    logic's outputs held at their levels and the reference going on from where it was."""
    held = [f"v{node} {node} 0 {round(states[node] / vdd) * vdd:g}" for _, node in CONTROLS]
    values = {name: value for name, value in states.items() if name not in DRIVEN}
    start = main_stop()
    edges = reference_edges(MAIN_CYCLES + FINE_CYCLES + 2)
    lines = [
        "* DLL loop on transistors, ten cycles at a fine step continued from the run with the logic",
        *core_lines(env, vdd, [reference_source(edges[edges > start - PERIOD], vdd, start), *held, "vboot boot 0 0"]),
        ".ic", *(f"+ v({name})={value:.6g}" for name, value in values.items()),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "option klu",
        f"tran {FINE_STEP * 1e12:.0f}p {FINE_CYCLES * PERIOD:.6e}",
        "rusage all",
        f"wrdata {data_file} {' '.join(WAVES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def build_logic(folder, band):
    vvp = folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-s", "dll_logic_cosim", f"-Pdll_logic_cosim.BAND={band}", "-o", str(vvp),
               *(str(ROOT / source) for source in LOGIC_SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def node_names(log):
    """Node voltages that display lists, leaving out device-internal nodes (with a #)."""
    # a name as long as display's column has no space before its colon
    names = re.findall(r"(?m)^\s+(\S+?)\s*: voltage, real", log)
    names = [name for name in names if "#" not in name]
    if len(names) < 50:
        raise BenchError(f"display listed only {len(names)} node voltages")
    return names


def final_states(log, names):
    found = dict(re.findall(r"(?m)^state (\S+) (\S+)$", log))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run echoed no final value for {len(missing)} nodes, {missing[0]} first")
    return {name: float(found[name]) for name in names}


# figures

def nearest_offsets(ref_edges, fb_edges):
    """fb - ref for each reference edge, against the feedback edge nearest to it."""
    return np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in ref_edges])


def within(edges, low, high):
    return edges[(edges >= low) & (edges <= high)]


def cycle_of(time_s):
    return int(np.searchsorted(reference_edges(MAIN_CYCLES + FINE_CYCLES + 10), time_s))


def sequence(wave, vdd):
    """Last release from preset, hand-off and output enable, as times or None, the drops after
    them, and the logic's retries (presets after the boot's)."""
    t = wave["time"]
    level = vdd / 2
    presets = crossings(t, wave["v(preset)"], level, "rise")
    releases = crossings(t, wave["v(preset)"], level, "fall")
    handoffs = crossings(t, wave["v(sel_corr)"], level, "rise")
    enables = crossings(t, wave["v(out_en)"], level, "rise")

    def last(edges):
        return float(edges[-1]) if edges.size else None

    handoff, enable = last(handoffs), last(enables)
    after = max(handoff or 0.0, enable or 0.0)
    drops = [edges[edges > after] for edges in (crossings(t, wave["v(sel_corr)"], level, "fall"),
                                                crossings(t, wave["v(out_en)"], level, "fall"), presets)]
    return {"release": last(releases), "handoff": handoff, "enable": enable, "retries": int(presets.size),
            "dropped": any(edges.size for edges in drops)}


def edge_errors(wave, vdd, least=10):
    """Reference edges at the detector and fb - ref at each, against the nearest feedback edge."""
    t = wave["time"]
    ref = crossings(t, wave["v(xdll.ref_g)"], vdd / 2, "rise")
    fb = crossings(t, wave["v(xdll.fb_g)"], vdd / 2, "rise")
    if ref.size < least or fb.size < least:
        raise BenchError(f"the run has {ref.size} reference and {fb.size} feedback edges at the detector")
    return ref, fb, nearest_offsets(ref, fb)


def run_figures(wave, vdd, times):
    """Lock, hand-off, correction and settling from the run with the logic."""
    t = wave["time"]
    level = vdd / 2
    ref, fb, errors = edge_errors(wave, vdd)
    # a retry (the first attempt failed) restarts the count from its own release
    release = times["release"] or 0.0
    fresh = ref > release
    ref, errors = ref[fresh][START_EDGES:], errors[fresh][START_EDGES:]
    if ref.size < DECAY_CYCLES:
        raise BenchError(f"only {ref.size} comparisons after the last release at {release * 1e9:.2f} ns")
    handoff, enable = times["handoff"], times["enable"]
    flagged = handoff is not None and enable is not None and handoff > release and not times["dropped"]
    figures = {"lock_flagged": int(flagged), "retries": times["retries"],
               "handoff_cycle": cycle_of(handoff) if handoff else -1,
               "enable_cycle": cycle_of(enable) if enable else -1}

    # the preset error: the feedback must start early, vctrl must fall and the error shrink
    first = errors[:2]
    before = ref < (handoff if handoff else t[-1])
    vctrl_first = float(np.interp(ref[1], t, wave["v(vctrl)"]))
    vctrl_later = float(np.interp(ref[min(DECAY_CYCLES, ref.size - 1)], t, wave["v(vctrl)"]))
    shrinks = abs(errors[min(DECAY_CYCLES, ref.size - 1)]) < abs(errors[0])
    figures.update({"preset_error_ps": float(np.mean(first)) * 1e12,
                    "correction_right_sign": int(bool(errors[0] < 0 and vctrl_later < vctrl_first and shrinks))})

    # narrowest pulse at the hand-off (feedback into the detector) and on the output once enabled
    def period_at(times_s):
        return np.full(np.shape(times_s), PERIOD)
    narrowest = []
    if handoff:
        around = (t >= handoff - 5 * PERIOD) & (t <= handoff + 10 * PERIOD)
        narrowest.append(narrowest_phase(t[around], wave["v(xdll.fbm)"][around], level, period_at))
        # the error is still decaying at the hand-off, so each side's trend is carried to the hand-off
        def at_handoff(edges):
            return np.polyfit(edges - handoff, nearest_offsets(edges, fb), 1)[1]
        step = at_handoff(within(ref, handoff + 3 * PERIOD, handoff + 11 * PERIOD)) - at_handoff(
            within(ref, handoff - 8 * PERIOD, handoff - PERIOD))
        around_edges = within(ref, handoff - 2 * PERIOD, handoff + 4 * PERIOD)
        figures["handoff_step_ps"] = float(step) * 1e12
        figures["handoff_missed_edges"] = int(np.sum(np.abs(nearest_offsets(around_edges, fb)) > PERIOD / 2))
    if enable:
        after_enable = t >= enable
        narrowest.append(narrowest_phase(t[after_enable], wave["v(clk_out)"][after_enable], level, period_at))
    figures["min_pulse_pct"] = min(narrowest) * 100 if narrowest else 0.0

    # misses seen after the hand-off, and the error over the run's last cycles
    if handoff:
        late = t > handoff + 4 * PERIOD
        figures["miss_after_handoff"] = int(bool(np.any(wave["v(lock_miss)"][late] > level)))
    last = errors[-SETTLED_CYCLES:]
    figures["run_end_offset_ps"] = float(np.mean(last)) * 1e12
    figures["settled_spread_ps"] = float(np.ptp(last)) * 1e12
    figures["decay_edges"] = int(np.sum(before))
    return figures, errors[before]


def fine_figures(wave, vdd, run_end_offset):
    """Figures of the ten fine cycles, which continue the run."""
    t = wave["time"]
    level = vdd / 2
    ref, fb, errors = edge_errors(wave, vdd, FINE_CYCLES - 2)
    settled = ref > t[0] + PERIOD
    offsets = errors[settled]
    out = wave["v(clk_out)"]
    window = (ref[settled][0], t[-1])
    mask = (t >= window[0]) & (t <= window[1])
    duty = float(np.mean(duty_cycles(t[mask], out[mask], level)))
    offset = float(np.mean(offsets))
    return {
        "phase_err_ps": abs(offset) * 1e12,
        "phase_offset_ps": offset * 1e12,
        "fine_worst_edge_ps": float(np.max(np.abs(offsets))) * 1e12,
        "continuation_jump_ps": (float(errors[0]) - run_end_offset) * 1e12,
        "duty_pct": duty * 100,
        "duty_err_pct": abs(duty - 0.5) * 100,
        "dj_pp_ps": tie_pp(within(crossings(t, out, level, "rise"), *window)) * 1e12,
        "power_mw": average_power(t, wave["i(vdd)"], vdd, *window) * 1e3,
        "fine_miss": int(bool(np.any(wave["v(lock_miss)"] > level))),
        "vctrl_end_v": float(np.mean(wave["v(vctrl)"][mask])),
        "vc1_end_v": float(np.mean(wave["v(vc1)"][mask])),
    }


# model

def corner_plan(params):
    """Band, the lock vctrl with vc1 at vmid (pwcl_en is low until the output opens, and dpump
    holds vc1 at vmid), the start vctrl PRESET_ERROR fast of it, and vc1 at the duty point."""
    from model import analysis
    band = analysis.search_band(params, PERIOD)
    if band is None:
        raise BenchError("no band is faster than 600 MHz at vsearch in the block measurements")
    lock = analysis.lock_vctrl(params, band, PERIOD, params.vmid, sel_corr=False)
    start = vctrl_for_error(params, band, -PRESET_ERROR)
    if lock is None or start is None:
        raise BenchError(f"band {band} has no lock point, or none {PRESET_ERROR * 1e12:.0f} ps fast of it, in the window")
    return band, lock, start, duty_point_vc1(params)


def vctrl_for_error(params, band, error):
    """vctrl at which the replica path's delay with vc1 at vmid is PERIOD + error, or None."""
    low, high = params.window

    def miss(vctrl):
        return params.feedback_delay(band, vctrl, params.vmid) - PERIOD - error
    if miss(low) * miss(high) > 0:
        return None
    return brentq(miss, low, high, xtol=1e-7)


def duty_point_vc1(params):
    """vc1 at which the trimmed cell's delay is the duty point g + 2q - p."""
    vc1, delay = params.trim_vc1, params.trim_delay
    if not delay.min() <= params.duty_point <= delay.max():
        raise BenchError(f"the duty point {params.duty_point * 1e12:.1f} ps is outside the trimmed cell's range")
    # delay falls as vc1 rises
    return float(np.interp(params.duty_point, delay[::-1], vc1[::-1]))


def decay_level(decay, settled, step):
    """The level that the preset error decays to before the hand-off, in s, and whether it was
    fitted. The model has no static offset, and the logic flags lock before the error has
    settled, so the level comes from the decay's own fit. A decay that spans less than one time
    constant (a slow band at fast) can't tell its level from its amplitude, and then the run's
    settled error less the hand-off step stands in."""
    try:
        return decay_offset(decay), True
    except ShortDecay:
        return settled - step, False
    except ValueError as error:
        raise BenchError(f"preset error's decay: {error}") from None


def model_decay(params, band, first_error, cycles):
    """The model's phase error over the acquisition from a start whose first comparison is
    first_error, pumps and vc1 as in the run before the hand-off."""
    from model import CONTROLS, Core
    vctrl = vctrl_for_error(params, band, first_error)
    if vctrl is None:
        raise BenchError(f"the model has no vctrl for a first error of {first_error * 1e12:.1f} ps")
    core = Core(params, FREF, DUTY_IN)
    controls = {name: False for name in CONTROLS}
    controls.update(band=band, cp_en=True)
    core.vctrl, core.vc1 = vctrl, params.vmid
    errors = []
    while len(errors) < cycles:
        core.cycle(controls)
        if core.compared:
            errors.append(core.error)
        if core.cycles > cycles + 10:
            raise BenchError("the model made no comparison after release")
    return np.array(errors)


# run

def run_loop(env, params, folder):
    vdd = float(env["vdd"])
    band, lock, vctrl, vc1 = corner_plan(params)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {lock:.4f}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"vc1_start_v = {vc1:.4f}")
    vvp = build_logic(folder, band)

    (folder / "names.sp").write_text(main_deck(env, vdd, vvp.name, vctrl, vc1, None))
    log, _ = run_ngspice(folder / "names.sp", folder / "names.log")
    names = node_names(log)

    (folder / "main.sp").write_text(main_deck(env, vdd, vvp.name, vctrl, vc1, "main.txt", names))
    log, seconds = run_ngspice(folder / "main.sp", folder / "main.log")
    print(f"main_cycles = {MAIN_CYCLES}")
    print(f"main_minutes = {seconds / 60:.2f}")
    wave = read_wrdata(folder / "main.txt", WAVES)
    times = sequence(wave, vdd)
    figures, decay = run_figures(wave, vdd, times)
    states = final_states(log, names)

    (folder / "fine.sp").write_text(fine_deck(env, vdd, states, "fine.txt"))
    _, seconds = run_ngspice(folder / "fine.sp", folder / "fine.log")
    print(f"fine_cycles = {FINE_CYCLES}")
    print(f"fine_minutes = {seconds / 60:.2f}")
    fine = read_wrdata(folder / "fine.txt", WAVES)
    figures.update(fine_figures(fine, vdd, figures["run_end_offset_ps"] * 1e-12))
    figures["delay_periods"] = params.feedback_delay(band, figures["vctrl_end_v"], figures["vc1_end_v"]) / PERIOD

    # model against the run on the preset error's decay, the static offset taken out by the fit
    if decay.size < DECAY_CYCLES:
        raise BenchError(f"only {decay.size} comparisons before the hand-off to set against the model")
    settled = figures["run_end_offset_ps"] * 1e-12
    offset, fitted = decay_level(decay, settled, figures.get("handoff_step_ps", 0.0) * 1e-12)
    figures["decay_offset_ps"] = offset * 1e12
    figures["decay_offset_fitted"] = int(fitted)
    modelled = model_decay(params, band, decay[0] - offset, decay.size)
    try:
        agreement = decay_agreement_pct(decay, modelled, offset)
        figures.update(tau_cycles=agreement["tau"], model_tau_cycles=agreement["model_tau"],
                       model_rms_pct=agreement["rms_pct"], model_tau_pct=agreement["tau_pct"],
                       model_err_pct=agreement["error_pct"])
    except ValueError as error:
        # the other figures of the run stand; model_err_pct stays unprinted, so its row fails
        print(f"loop bench: no model comparison: {error}", file=sys.stderr)
    (folder / "decay.txt").write_text("".join(f"{a:.4e} {b:.4e}\n" for a, b in zip(decay, modelled)))

    figures["locked"] = int(figures["lock_flagged"] and not figures.get("miss_after_handoff", 1)
                            and not figures["fine_miss"] and figures["fine_worst_edge_ps"] < PERIOD / 16 * 1e12
                            and figures["correction_right_sign"] and 0.9 < figures["delay_periods"] < 1.1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    plot_lock(wave, fine, decay, modelled, vdd, folder / "loop_lock.png", env["corner"])


def main():
    env = environment()
    folder = Path(env["dir"])
    sys.path.insert(0, str(ROOT))
    import model
    from blocks import measure_blocks

    started = time.monotonic()
    record = measure_blocks(env)
    print(f"blocks_minutes = {(time.monotonic() - started) / 60:.2f}")
    run_loop(env, model.Params(record, env["corner"]), folder)


def plot_lock(wave, fine, decay, modelled, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100)
    shift = main_stop()
    for data, offset in ((wave, 0.0), (fine, shift)):
        t = data["time"] + offset
        ref, _, errors = edge_errors(data, vdd, FINE_CYCLES - 2)
        axes[0].plot(t * 1e9, data["v(vctrl)"], color="C0")
        axes[0].plot(t * 1e9, data["v(vc1)"], color="C1")
        axes[1].plot((ref + offset) * 1e9, errors * 1e12, ".", color="C0" if not offset else "C3", markersize=3)
    axes[0].legend(["vctrl", "vc1"], loc="best", fontsize=8)
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("fb - ref (ps)")
    # the first comparisons after release carry the line's slow first pulse, off this scale
    axes[1].set_ylim(-300, 300)
    axes[1].set_xlabel("time (ns)")
    times = sequence(wave, vdd)
    for mark in (times["handoff"], times["enable"], shift):
        if mark is not None:
            for axis in axes:
                axis.axvline(mark * 1e9, color="grey", linewidth=0.5)
    inset = axes[1].inset_axes([0.55, 0.45, 0.42, 0.5])
    inset.plot(decay * 1e12, ".", color="C0", markersize=3)
    inset.plot(modelled * 1e12, color="C2", linewidth=1)
    inset.set_title("decay: run (dots), model", fontsize=7)
    inset.tick_params(labelsize=6)
    axes[0].set_title(f"Transistor loop from a preset error, then ten fine cycles; 600 MHz, 30% input, {corner}",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
