#!/usr/bin/env python3
"""Loop bench: the whole DLL on transistors with its logic in d_cosim, started near lock, at 600 MHz with a 30% input and 300 MHz with a 60% one."""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (ShortDecay, average_power, crossings, decay_agreement_pct, decay_offset,  # noqa: E402
                     cycle_drift, decay_ratio, duty_cycles, narrowest_phase, phase_error, pump_rest_error, read_wrdata,
                     tie_pp)
from runner import (CPU_SECONDS, ROOT, BenchError, defined_subcircuits, environment, kit_cells,  # noqa: E402
                    run_ngspice)

LOGIC_SOURCES = ["benches/cosim/dll_logic_cosim.sv", "rtl/sync2.sv", "rtl/dll_logic.sv"]


@dataclass(frozen=True)
class Run:
    fref: float
    duty_in: float
    step: float
    suffix: str = ""
    logic_step: float = 33e-12
    held_cycles: int = 80

    @property
    def period(self):
        return 1 / self.fref

    @property
    def label(self):
        return f"{self.fref / 1e6:.0f} MHz, {self.duty_in * 100:.0f}% input"


# The specification's rows at 600 MHz; the project's own rows at 300 MHz, at 50 steps a cycle too
# once the logic is held. The set pulses are about 70 ps wide at fast, and at a 66 ps step the first
# one after preset was lost (fast, 300 MHz), so every run with the logic steps at up to 33 ps.
# At fast the 600 MHz decay took 30.6 to 35.3 cycles a time constant with the squarer in the line,
# so that run holds 110 cycles and reads its duty up to 40 cycles a constant after pwcl_en.
RUNS = {"600": Run(600e6, 0.30, 33e-12, held_cycles=110), "300": Run(300e6, 0.60, 66e-12, "_300")}

EDGE = 50e-12
# preset clears start_ctl and the detectors until RELEASE, before the first reference edge and
# too short for the pump's clamp to move vctrl far
RELEASE = 0.15e-9
FIRST_EDGE = 0.5e-9
# the line starts this much fast, so the first detector event is a feedback edge (early)
PRESET_ERROR = 100e-12

# The logic hands off near cycle 42, opens the output near 66 and sets pwcl_en near 74, and the run
# with the logic stops AFTER_PWCL cycles after pwcl_en (cycle 80). A first attempt that fails, as at
# slow and cold, is retried from a new preset, so the run goes on up to LOGIC_LIMIT cycles and fails
# without pwcl_en by then. The run with the outputs held goes on to three main-loop time constants
# past pwcl_en before the fine cycles (each run's held_cycles).
AFTER_PWCL = 6
LOGIC_LIMIT = 400
FINE_CYCLES = 10
FINE_STEP = 8e-12
# each run stops with the reference high, where the next one's source can pick it up
STOP_PHASE = 0.15
# The line's first pulse after preset is slow by several stage delays, and the replica detector's
# hold-off then drops the next set pulse. The decay that the model is compared on starts after those
# comparisons and runs up to the hand-off.
START_EDGES = 3
DECAY_CYCLES = 20
SETTLED_CYCLES = 10

# rest: what dpump still integrates, in high time, and the cycles within which vc1 must not reach
# its window's edge at its present drift (the duty loop's slow mode takes 100 to 200 cycles)
REST_LIMIT = 0.001
RAIL_HORIZON = 300
SETTLING_CONSTANTS = 3

WAVES = ["v(xdll.ref_g)", "v(xdll.fb_g)", "v(xdll.fbm)", "v(xdll.rxo)", "v(clk_out)", "v(clk_corr)", "v(vctrl)",
         "v(vc1)", "v(lock_miss)", "v(early)", "i(vdd)", "v(preset)", "v(cp_en)", "v(sel_corr)", "v(out_en)",
         "v(pwcl_en)", "v(clk_div)", "v(miss_clr)", "v(xdll.line_g)", "v(xdll.fb_rep)"]

UNITS = {"pct", "ps", "v", "mw", "minutes", "cycles", "periods"}

# logic outputs, their nodes after the bridge and the core pins their kit buffers drive
CONTROLS = [("preset", "pre_s"), ("cp_en", "cpen_s"), ("sel_corr", "sel_s"), ("out_en", "oe_s"),
            ("pwcl_en", "pe_s"), ("miss_clr", "clr_s"), ("b0", "b0_s"), ("b1", "b1_s"), ("b2", "b2_s")]
DRIVEN = {"vdd", "vddx", "src", "mis_s", "rst", "rdy_s", "boot", *(node for _, node in CONTROLS)}
# nodes of the logic's deck that the held decks lack
LOGIC_ONLY = {"rst", "rdy_s"}


# reference

def reference_edges(run, cycles):
    return FIRST_EDGE + run.period * np.arange(cycles + 1)


def reference_source(run, edges, vdd, start=0.0):
    """The reference as a PWL of 50 ps edges at the run's duty, seen from start on. The source
    begins at the level that the reference has at start."""
    waves = [(0.0, 0.0)]
    for rise in edges:
        high = run.duty_in * run.period
        waves += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    times = np.array([t for t, _ in waves])
    levels = np.array([v for _, v in waves])
    points = [(0.0, float(np.interp(start, times, levels)))]
    for t, v in waves:
        if t - start > points[-1][0]:
            points.append((t - start, v))
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vref src 0 pwl({body})"


def edges_until(run, time_s):
    """Reference edges from the first one to past time_s."""
    return reference_edges(run, max(int((time_s - FIRST_EDGE) / run.period), 0) + 2)


def cycle_end(run, cycle):
    """Where a run that ends in the given cycle stops, STOP_PHASE past that cycle's edge."""
    return FIRST_EDGE + (cycle + STOP_PHASE) * run.period


def logic_limit(run):
    return cycle_end(run, LOGIC_LIMIT)


def logic_end(run, pwcl):
    """Where the run with the logic stops once pwcl_en rose at pwcl, the limit at the latest."""
    return min(cycle_end(run, cycle_of(run, pwcl) + AFTER_PWCL), logic_limit(run))


def logic_stopped(run, stop, pwcl):
    """Where the run with the logic stopped, which the held run starts from. ngspice stops one step
    past the planned end at most, and a few ps short of it where it rounds the end to six digits."""
    planned = logic_end(run, pwcl)
    if not -run.logic_step <= stop - planned <= 2 * run.logic_step:
        raise BenchError(f"the run with the logic stopped at {stop * 1e9:.3f} ns, not at {planned * 1e9:.3f} ns")
    return stop


def held_end(run, start):
    return start + run.held_cycles * run.period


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
        # Stack nodes between off devices carry only leakage, and at slow and cold the operating
        # point fails on them; 1e12 ohm to ground adds at most 1.2 pA a node.
        ".option rshunt=1e12",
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


def control_lines(step, stop, transient=None):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        # KLU ran the fine cycles 11% faster than the default solver, with the same edges to 1 fs
        "option klu",
        *(transient or [f"tran {step * 1e12:.0f}p {stop:.6e}"]),
        "rusage all",
    ]


def logic_transient(run, vdd):
    """The run with the logic up to LOGIC_LIMIT, paused where pwcl_en rises and resumed up to
    AFTER_PWCL cycles on, as logic_end gives."""
    level = f"{vdd / 2:g}"
    period = f"{run.period:.9e}"
    first = f"{FIRST_EDGE:.9e}"
    return [
        f"stop when v(pwcl_en) > {level}",
        f"tran {run.logic_step * 1e12:.0f}p {logic_limit(run):.6e}",
        "let last = length(time) - 1",
        f"if v(pwcl_en)[last] > {level}",
        f"  let end = {first} + (ceil((time[last] - {first}) / {period}) + {AFTER_PWCL + STOP_PHASE}) * {period}",
        "  delete all",
        # past the limit this never holds, and the run ends at the limit
        "  stop when time > $&end",
        "  resume",
        "end",
    ]


def echo_lines(names):
    lines = ["let last = length(time) - 1"]
    for name in names:
        lines += [f"let final = v({name})[last]", f"echo state {name} $&final"]
    return lines


def logic_deck(env, vdd, vvp, run, vctrl, vc1, data_file, names=None):
    """The run with the logic from its short preset. Without node names it stops after two steps
    and lists the nodes; with them it echoes each one's last value for the continuation."""
    transient = logic_transient(run, vdd) if names is not None else None
    lines = [
        f"* DLL loop with its logic on transistors, {run.label}, started near lock",
        *core_lines(env, vdd, [reference_source(run, reference_edges(run, LOGIC_LIMIT + 1), vdd),
                               *logic_sources(vdd, vvp)]),
        # the operating point is taken under preset with these two held, so every other node
        # starts from its own DC level
        f".ic v(vctrl)={vctrl:.5f} v(vc1)={vc1:.5f}",
        *control_lines(run.logic_step, 2 * run.logic_step, transient),
    ]
    if names is None:
        lines.append("display")
    else:
        lines += [f"wrdata {data_file} {' '.join(WAVES)}", *echo_lines(names)]
    return "\n".join(lines + [".endc", ".end"])


def held_deck(env, vdd, run, states, start, cycles, step, data_file, names=None):
    """cycles more of the run from every node of an earlier run's last state, with the logic's
    outputs held at their levels and the reference going on from where it was. With node names
    it echoes each one's last value."""
    held = [f"v{node} {node} 0 {round(states[node] / vdd) * vdd:g}" for _, node in CONTROLS]
    values = {name: value for name, value in states.items() if name not in DRIVEN}
    edges = reference_edges(run, int(np.ceil((start - FIRST_EDGE) / run.period)) + cycles + 2)
    lines = [
        f"* DLL loop on transistors, {run.label}, continued with the logic's outputs held",
        *core_lines(env, vdd, [reference_source(run, edges[edges > start - run.period], vdd, start), *held,
                               "vboot boot 0 0"]),
        ".ic", *(f"+ v({name})={value:.6g}" for name, value in values.items()),
        *control_lines(step, cycles * run.period),
        f"wrdata {data_file} {' '.join(WAVES)}",
    ]
    if names is not None:
        lines += echo_lines(names)
    return "\n".join(lines + [".endc", ".end"])


def build_logic(folder, band, name):
    vvp = folder / f"{name}.vvp"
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


def read_run(path, start):
    """A run's waves with its time moved to the whole run's time base."""
    wave = read_wrdata(path, WAVES)
    wave["time"] = wave["time"] + start
    return wave


# figures

def nearest_offsets(ref_edges, fb_edges):
    """fb - ref for each reference edge, against the feedback edge nearest to it."""
    return np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in ref_edges])


def within(edges, low, high):
    return edges[(edges >= low) & (edges <= high)]


def cycle_of(run, time_s):
    """The reference cycle whose edge is the first at or after time_s."""
    return int(np.searchsorted(edges_until(run, time_s), time_s))


def sequence(wave, vdd):
    """Last release from preset, hand-off, output enable and pwcl_en, as times or None, the drops
    after them, and the logic's retries (presets after the boot's)."""
    t = wave["time"]
    level = vdd / 2
    presets = crossings(t, wave["v(preset)"], level, "rise")
    releases = crossings(t, wave["v(preset)"], level, "fall")
    handoffs = crossings(t, wave["v(sel_corr)"], level, "rise")
    enables = crossings(t, wave["v(out_en)"], level, "rise")
    pumps = crossings(t, wave["v(pwcl_en)"], level, "rise")

    def last(edges):
        return float(edges[-1]) if edges.size else None

    handoff, enable = last(handoffs), last(enables)
    after = max(handoff or 0.0, enable or 0.0)
    drops = [edges[edges > after] for edges in (crossings(t, wave["v(sel_corr)"], level, "fall"),
                                                crossings(t, wave["v(out_en)"], level, "fall"), presets)]
    return {"release": last(releases), "handoff": handoff, "enable": enable, "pwcl": last(pumps),
            "retries": int(presets.size), "dropped": any(edges.size for edges in drops)}


def edge_errors(wave, vdd, least=10):
    """Reference edges at the detector and fb - ref at each, against the nearest feedback edge."""
    t = wave["time"]
    ref = crossings(t, wave["v(xdll.ref_g)"], vdd / 2, "rise")
    fb = crossings(t, wave["v(xdll.fb_g)"], vdd / 2, "rise")
    if ref.size < least or fb.size < least:
        raise BenchError(f"the run has {ref.size} reference and {fb.size} feedback edges at the detector")
    return ref, fb, nearest_offsets(ref, fb)


def run_figures(wave, vdd, run, times):
    """Lock, hand-off and correction from the run with the logic, and the decay before the hand-off."""
    t = wave["time"]
    level = vdd / 2
    period = run.period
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
               "handoff_cycle": cycle_of(run, handoff) if handoff else -1,
               "enable_cycle": cycle_of(run, enable) if enable else -1,
               "pwcl_cycle": cycle_of(run, times["pwcl"]) if times["pwcl"] else -1}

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
        return np.full(np.shape(times_s), period)
    narrowest = []
    if handoff:
        around = (t >= handoff - 5 * period) & (t <= handoff + 10 * period)
        narrowest.append(narrowest_phase(t[around], wave["v(xdll.fbm)"][around], level, period_at))
        # the error is still decaying at the hand-off, so each side's trend is carried to the hand-off
        def at_handoff(edges):
            return np.polyfit(edges - handoff, nearest_offsets(edges, fb), 1)[1]
        after_edges = within(ref, handoff + 3 * period, handoff + 11 * period)
        if after_edges.size < 4:
            raise BenchError(f"the run with the logic ends {after_edges.size} comparisons after the hand-off")
        step = at_handoff(after_edges) - at_handoff(within(ref, handoff - 8 * period, handoff - period))
        around_edges = within(ref, handoff - 2 * period, handoff + 4 * period)
        figures["handoff_step_ps"] = float(step) * 1e12
        figures["handoff_missed_edges"] = int(np.sum(np.abs(nearest_offsets(around_edges, fb)) > period / 2))
        late = t > handoff + 4 * period
        figures["miss_after_handoff"] = int(bool(np.any(wave["v(lock_miss)"][late] > level)))
    if enable:
        after_enable = t >= enable
        if crossings(t[after_enable], wave["v(clk_out)"][after_enable], level, "rise").size >= 2:
            narrowest.append(narrowest_phase(t[after_enable], wave["v(clk_out)"][after_enable], level, period_at))
    figures["min_pulse_pct"] = min(narrowest) * 100 if narrowest else 0.0
    figures["decay_edges"] = int(np.sum(before))
    return figures, errors[before]


def held_figures(wave, vdd, run):
    """Figures of the run with the logic's outputs held: the output's narrowest phase, misses,
    and the phase error and vc1's drift over its last cycles."""
    t = wave["time"]
    level = vdd / 2
    _, _, errors = edge_errors(wave, vdd)
    last = errors[-SETTLED_CYCLES:]
    edges = odd_cycles(within(edges_until(run, t[-1]), t[0], t[-1])[-SETTLED_CYCLES - 1:])
    return {
        "held_min_pulse_pct": narrowest_phase(t, wave["v(clk_out)"], level,
                                              lambda times: np.full(np.shape(times), run.period)) * 100,
        "held_miss": int(bool(np.any(wave["v(lock_miss)"] > level))),
        "run_end_offset_ps": float(np.mean(last)) * 1e12,
        "settled_spread_ps": float(np.ptp(last)) * 1e12,
        "vc1_drift_held": cycle_drift(t, wave["v(vc1)"], edges),
    }


def fine_figures(wave, vdd, run, run_end_offset):
    """Figures of the ten fine cycles, which continue the run. The phase error is clk_corr's rising
    edge against the receiver output's, and the detector's own offset stands beside it."""
    t = wave["time"]
    level = vdd / 2
    ref, fb, errors = edge_errors(wave, vdd, FINE_CYCLES - 2)
    settled = ref > t[0] + run.period
    offsets = errors[settled]
    out = wave["v(clk_out)"]
    window = (ref[settled][0], t[-1])
    mask = (t >= window[0]) & (t <= window[1])
    duty = float(np.mean(duty_cycles(t[mask], out[mask], level)))
    detector = float(np.mean(offsets))
    try:
        received = within(crossings(t, wave["v(xdll.rxo)"], level, "rise"), *window)
        corrected = within(crossings(t, wave["v(clk_corr)"], level, "rise"), *window)
        # At slow and cold the receiver takes longer than STOP_PHASE, so the last clk_corr edge can
        # come before the stop and its rxo edge after it; that edge is left unpaired.
        if received.size:
            corrected = corrected[corrected <= received[-1] + run.period / 2]
        offset = phase_error(received, corrected, run.period)
    except ValueError as error:
        raise BenchError(f"clk_corr against rxo: {error}") from None
    samples = odd_cycles(within(edges_until(run, t[-1]), t[0], t[-1]))
    return {
        "phase_err_ps": abs(offset) * 1e12,
        "phase_offset_ps": offset * 1e12,
        "phase_det_ps": abs(detector) * 1e12,
        "phase_det_offset_ps": detector * 1e12,
        "fine_worst_edge_ps": float(np.max(np.abs(offsets))) * 1e12,
        "continuation_jump_ps": (float(errors[0]) - run_end_offset) * 1e12,
        "duty_fine_pct": duty * 100,
        "dj_pp_ps": tie_pp(within(crossings(t, out, level, "rise"), *window)) * 1e12,
        "power_mw": average_power(t, wave["i(vdd)"], vdd, *window) * 1e3,
        "fine_miss": int(bool(np.any(wave["v(lock_miss)"] > level))),
        "vctrl_end_v": float(np.mean(wave["v(vctrl)"][mask])),
        "vc1_end_v": float(np.mean(wave["v(vc1)"][mask])),
        "vc1_drift": cycle_drift(t, wave["v(vc1)"], samples),
    }


def rest_figures(params, run, duty, vc1, drift, tau, cycles_after):
    """The duty at rest from the fine cycles' duty and what dpump still integrates there.

    dpump's net charge a cycle (C1 times the drift of vc1's mean over a cycle) over its source and sink currents is the
    high time past its rest point. Where that is under REST_LIMIT of T and vc1 keeps inside its
    window for RAIL_HORIZON cycles, the run is at rest and the fine cycles' duty stands. Elsewhere
    the trimmed cell must move by twice the error, since the main loop takes half of any move
    back, and the duty at rest is the fine cycles' duty less the high time that move gives, the
    cell stopping at the window's end. That reading needs the main loop settled, SETTLING_CONSTANTS
    of its time constants after pwcl_en; without it no duty is given.
    """
    period = run.period
    source, sink = params.duty_pump(run.fref, vc1)
    error = pump_rest_error(drift, params.dpump_cap, source, sink)
    low, high = params.window
    # negative once vc1 is past the edge it moves toward
    margin = high - vc1 if drift > 0 else vc1 - low
    railing = abs(drift) * RAIL_HORIZON >= margin
    at_rest = abs(error) < REST_LIMIT * period and not railing

    # the cell is slower at a lower vc1
    delay = params.trim(vc1)
    shortest, longest = params.trim(high), params.trim(low)
    target = delay + 2 * error
    reach = bool(shortest <= target <= longest)
    moved = float(np.clip(target, shortest, longest)) - delay
    figures = {
        "dpump_err_ps": error * 1e12,
        "dpump_err_pct": error / period * 100,
        "vc1_margin_v": margin,
        "at_rest": int(at_rest),
        "trim_delay_ps": delay * 1e12,
        "trim_target_ps": target * 1e12,
        "trim_reach": int(reach),
        "main_tau_cycles": tau,
        "rest_read_cycles": cycles_after,
    }
    if at_rest:
        figures["duty_pct"] = duty * 100
    elif cycles_after >= SETTLING_CONSTANTS * tau:
        figures["duty_pct"] = (duty - moved / 2 / period) * 100
    if "duty_pct" in figures:
        figures["duty_err_pct"] = abs(figures["duty_pct"] - 50)
    return figures


# model

def corner_plan(params, run):
    """Band, the lock vctrl with vc1 at vmid (pwcl_en is low until the output opens, and dpump
    holds vc1 at vmid), and the start vctrl PRESET_ERROR fast of it."""
    from model import analysis
    band = analysis.search_band(params, run.period)
    if band is None:
        raise BenchError(f"no band is faster than {run.fref / 1e6:.0f} MHz at vsearch in the block measurements")
    lock = analysis.lock_vctrl(params, band, run.period, params.vmid, sel_corr=False)
    start = vctrl_for_error(params, band, run.period, -PRESET_ERROR)
    if lock is None or start is None:
        raise BenchError(f"band {band} has no lock point, or none {PRESET_ERROR * 1e12:.0f} ps fast of it, in the window")
    return band, lock, start


def vctrl_for_error(params, band, period, error):
    """vctrl at which the replica path's delay with vc1 at vmid is period + error, or None."""
    low, high = params.window

    def miss(vctrl):
        return params.feedback_delay(band, vctrl, params.vmid) - period - error
    if miss(low) * miss(high) > 0:
        return None
    return brentq(miss, low, high, xtol=1e-7)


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


def decay_tau(decay, level):
    """The main loop's time constant in cycles, from the decay less its level, or nan where the
    decay does not fit; no duty is then read off rest."""
    try:
        return -1 / np.log(decay_ratio(decay - level))
    except ValueError as error:
        print(f"loop bench: no time constant from the decay: {error}", file=sys.stderr)
        return float("nan")


def model_decay(params, band, run, first_error, cycles):
    """The model's phase error over the acquisition from a start whose first comparison is
    first_error, pumps and vc1 as in the run before the hand-off."""
    from model import CONTROLS, Core
    vctrl = vctrl_for_error(params, band, run.period, first_error)
    if vctrl is None:
        raise BenchError(f"the model has no vctrl for a first error of {first_error * 1e12:.1f} ps")
    core = Core(params, run.fref, run.duty_in)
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


def model_comparison(params, band, run, decay, offset, retried):
    """The model's decay from the run's first error and how far the run's decay is from it, or no
    figures where they can't be compared; model_err_pct then stays unprinted and its row fails. After
    a retry the decay starts from vpreset, which can lie past the model's window, so only then does
    a start the model can't take leave the other figures standing."""
    try:
        modelled = model_decay(params, band, run, decay[0] - offset, decay.size)
    except BenchError as error:
        if not retried:
            raise
        print(f"loop bench: no model comparison after the retry: {error}", file=sys.stderr)
        return {}, None
    try:
        agreement = decay_agreement_pct(decay, modelled, offset)
    except ValueError as error:
        print(f"loop bench: no model comparison: {error}", file=sys.stderr)
        return {}, modelled
    return {"tau_cycles": agreement["tau"], "model_tau_cycles": agreement["model_tau"],
            "model_rms_pct": agreement["rms_pct"], "model_tau_pct": agreement["tau_pct"],
            "model_err_pct": agreement["error_pct"]}, modelled


# run

def list_nodes(env, vdd, params, folder):
    """Node names of the core, from a deck that stops after two steps."""
    run = RUNS["600"]
    band, _, vctrl = corner_plan(params, run)
    vvp = build_logic(folder, band, "names")
    (folder / "names.sp").write_text(logic_deck(env, vdd, vvp.name, run, vctrl, params.vmid, None))
    log, _ = run_ngspice(folder / "names.sp", folder / "names.log")
    return node_names(log)


def odd_cycles(edges):
    """Cycle edges for a drift over an odd number of cycles, which a straight-line fit weighs so
    that a ripple alternating from one cycle to the next (seen in the run's high times and phase
    errors) drops out."""
    return edges[1:] if edges.size % 2 == 1 else edges


def cpu_minutes(deck):
    return CPU_SECONDS.get(deck, float("nan")) / 60


def run_loop(env, params, folder, run, names):
    """One run: the logic from a preset error to past pwcl_en, on with its outputs held, then the
    fine cycles. Returns the figures in print order and what the plot needs."""
    vdd = float(env["vdd"])
    name = f"loop{run.fref / 1e6:.0f}"
    band, lock, vctrl = corner_plan(params, run)
    figures = {"band": band, "vctrl_lock_v": lock, "vctrl_start_v": vctrl}
    vvp = build_logic(folder, band, name)

    # with the logic
    deck = f"{name}_logic"
    (folder / f"{deck}.sp").write_text(logic_deck(env, vdd, vvp.name, run, vctrl, params.vmid, f"{deck}.txt", names))
    log, seconds = run_ngspice(folder / f"{deck}.sp", folder / f"{deck}.log")
    wave = read_run(folder / f"{deck}.txt", 0.0)
    times = sequence(wave, vdd)
    if times["pwcl"] is None:
        raise BenchError(f"pwcl_en did not rise in the {LOGIC_LIMIT} cycles with the logic at {run.label}")
    start = logic_stopped(run, float(wave["time"][-1]), times["pwcl"])
    figures.update(main_cycles=cycle_of(run, start) - 1, main_minutes=seconds / 60, main_cpu_minutes=cpu_minutes(deck))
    logic, decay = run_figures(wave, vdd, run, times)
    figures.update(logic)
    states = final_states(log, names)

    # held, at the main step
    deck = f"{name}_held"
    kept = [node for node in names if node not in LOGIC_ONLY]
    (folder / f"{deck}.sp").write_text(held_deck(env, vdd, run, states, start, run.held_cycles, run.step,
                                                 f"{deck}.txt", kept))
    log, seconds = run_ngspice(folder / f"{deck}.sp", folder / f"{deck}.log")
    figures.update(held_cycles=run.held_cycles, held_minutes=seconds / 60, held_cpu_minutes=cpu_minutes(deck))
    held = read_run(folder / f"{deck}.txt", start)
    figures.update(held_figures(held, vdd, run))
    states = final_states(log, kept)

    # fine
    deck = f"{name}_fine"
    stop = held_end(run, start)
    (folder / f"{deck}.sp").write_text(held_deck(env, vdd, run, states, stop, FINE_CYCLES, FINE_STEP, f"{deck}.txt"))
    _, seconds = run_ngspice(folder / f"{deck}.sp", folder / f"{deck}.log")
    figures.update(fine_cycles=FINE_CYCLES, fine_minutes=seconds / 60, fine_cpu_minutes=cpu_minutes(deck))
    fine = read_run(folder / f"{deck}.txt", stop)
    figures.update(fine_figures(fine, vdd, run, figures["run_end_offset_ps"] * 1e-12))
    figures["delay_periods"] = params.feedback_delay(band, figures["vctrl_end_v"], figures["vc1_end_v"]) / run.period

    # the main loop's time constant from the preset error's decay, and the level it decays to
    if decay.size < DECAY_CYCLES:
        raise BenchError(f"only {decay.size} comparisons before the hand-off")
    settled = figures["run_end_offset_ps"] * 1e-12
    offset, fitted = decay_level(decay, settled, figures.get("handoff_step_ps", 0.0) * 1e-12)
    figures["decay_offset_ps"] = offset * 1e12
    figures["decay_offset_fitted"] = int(fitted)
    tau = decay_tau(decay, offset)
    cycles_after = (stop + run.period * FINE_CYCLES / 2 - times["pwcl"]) / run.period
    figures.update(rest_figures(params, run, figures["duty_fine_pct"] / 100, figures["vc1_end_v"],
                                figures["vc1_drift"], tau, cycles_after))

    # model against the run on the preset error's decay, at 600 MHz only
    modelled = None
    if run.suffix == "":
        comparison, modelled = model_comparison(params, band, run, decay, offset, figures["retries"] > 0)
        figures.update(comparison)
        if modelled is not None:
            (folder / "decay.txt").write_text("".join(f"{a:.4e} {b:.4e}\n" for a, b in zip(decay, modelled)))

    figures["min_pulse_pct"] = min(figures["min_pulse_pct"], figures["held_min_pulse_pct"])
    figures["locked"] = int(figures["lock_flagged"] and not figures.get("miss_after_handoff", 1)
                            and not figures["held_miss"] and not figures["fine_miss"]
                            and figures["fine_worst_edge_ps"] < run.period / 16 * 1e12
                            and figures["correction_right_sign"] and 0.9 < figures["delay_periods"] < 1.1)
    plot_lock(run, (wave, held, fine), decay, modelled, vdd, folder / f"loop_lock{run.suffix}.png", env["corner"])
    return figures


def figure_name(name, suffix):
    """A figure's printed name, the run's suffix before the unit (duty_err_300_pct)."""
    stem, _, unit = name.rpartition("_")
    if stem and unit in UNITS:
        return f"{stem}{suffix}_{unit}"
    return f"{name}{suffix}"


def choose(arguments):
    """The runs that the arguments name (600, 300), both when none is named."""
    unknown = [word for word in arguments if word not in RUNS]
    if unknown:
        raise BenchError(f"no such run: {', '.join(unknown)} (runs: {', '.join(RUNS)})")
    return [RUNS[word] for word in (arguments or RUNS)]


def main(arguments):
    runs = choose(arguments)
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    sys.path.insert(0, str(ROOT))
    import model
    from blocks import measure_blocks

    started = time.monotonic()
    record = measure_blocks(env, reduced=True, frequencies=[run.fref for run in runs])
    print(f"blocks_minutes = {(time.monotonic() - started) / 60:.2f}", flush=True)
    print(f"blocks_cpu_minutes = {record['run']['cpu_seconds']['total'] / 60:.2f}", flush=True)
    # each run takes the trimmed cell and paths of its own lock point
    params = {run: model.Params(record, env["corner"], fref=run.fref) for run in runs}
    names = list_nodes(env, vdd, model.Params(record, env["corner"], fref=RUNS["600"].fref), folder)

    # the two runs side by side, one ngspice each
    failed = []
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {run: pool.submit(run_loop, env, params[run], folder, run, names) for run in runs}
        for run, job in jobs.items():
            try:
                figures = job.result()
            except (BenchError, ValueError) as error:
                print(f"loop bench, {run.label}: {error}", file=sys.stderr)
                failed.append(run.label)
                continue
            for name, value in figures.items():
                print(f"{figure_name(name, run.suffix)} = {value:.4g}")
    if failed:
        raise BenchError(f"the run at {' and '.join(failed)} failed")


def plot_lock(run, waves, decay, modelled, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100)
    for data, color in zip(waves, ("C0", "C0", "C3")):
        t = data["time"]
        ref, _, errors = edge_errors(data, vdd, FINE_CYCLES - 2)
        axes[0].plot(t * 1e9, data["v(vctrl)"], color="C0")
        axes[0].plot(t * 1e9, data["v(vc1)"], color="C1")
        axes[1].plot(ref * 1e9, errors * 1e12, ".", color=color, markersize=3)
    axes[0].legend(["vctrl", "vc1"], loc="best", fontsize=8)
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("fb - ref (ps)")
    # the first comparisons after release carry the line's slow first pulse, off this scale
    axes[1].set_ylim(-300, 300)
    axes[1].set_xlabel("time (ns)")
    times = sequence(waves[0], vdd)
    for mark in (times["handoff"], times["enable"], times["pwcl"], waves[1]["time"][0], waves[2]["time"][0]):
        if mark is not None:
            for axis in axes:
                axis.axvline(mark * 1e9, color="grey", linewidth=0.5)
    inset = axes[1].inset_axes([0.55, 0.45, 0.42, 0.5])
    inset.plot(decay * 1e12, ".", color="C0", markersize=3)
    if modelled is not None:
        inset.plot(modelled * 1e12, color="C2", linewidth=1)
    inset.set_title("decay: run (dots)" + (", model" if modelled is not None else ""), fontsize=7)
    inset.tick_params(labelsize=6)
    axes[0].set_title(f"Transistor loop from a preset error, held, then ten fine cycles; {run.label}, {corner}",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
