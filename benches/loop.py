#!/usr/bin/env python3
"""Loop bench: the DLL with its logic in d_cosim, 30% input and a period step onto 600 MHz, in the
specification's two-run form. The settling run has the line and divider fitted to their benches;
ten reference cycles on transistors alone then start in lock from its last state."""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runner import (ROOT, BenchError, defined_subcircuits, environment, kit_cells,  # noqa: E402
                    run_ngspice, transient_seconds)
from measure import (average_power, crossings, duty_cycles, narrowest_phase, phase_error,  # noqa: E402
                     read_wrdata, response_error_pct, response_tau, tie_pp)

LOGIC_SOURCES = ["benches/cosim/dll_logic_cosim.sv", "rtl/sync2.sv", "rtl/dll_logic.sv"]

FREF = 600e6
PERIOD = 1 / FREF
# The reference starts 2% slower and steps onto 600 MHz, so the settled figures are taken at 600 MHz.
START_PERIOD = 1.02 * PERIOD
DUTY_IN = 0.30
EDGE = 50e-12
FIRST_EDGE = 0.2e-9
RESET_END = 2e-9

# run plan, in reference cycles
STEP_CYCLE = 220
RESPONSE = 40
LOCKED_CYCLES = 10
TIMING_CYCLES = 10
SETTLED = 10
MAIN_STEP = 33e-12
FINE_STEP = 8e-12
# a cycle at the 8 ps step, its operating point included, costs this many at 33 ps (typ)
FINE_COST = 2.8
LIMIT_MINUTES = 30
# Cycles of a 33 ps transistor run that fit in LIMIT_MINUTES at about 6.2 s a cycle on an idle
# 8-core machine. A single run would have to wait for the duty loop to settle too, which takes
# thousands of cycles, hence the two-run form; the timed cycles are printed beside the count.
CYCLE_BUDGET = 290
VC1_SETTLED = 5e-3
DUTY_LIMIT = 20000
# the correction run starts with the line this much slower than in lock
SIGN_OFFSET = 30e-12

WAVES = ["v(xdll.ref_g)", "v(xdll.fb_g)", "v(xdll.fbm)", "v(clk_out)", "v(clk_corr)", "v(vctrl)", "v(vc1)",
         "v(lock_det)", "v(early)", "i(vdd)", "v(preset)", "v(cp_en)", "v(sel_corr)", "v(out_en)", "v(clk_div)",
         "v(xdll.line_g)", "v(xdll.fb_rep)", "v(b0)", "v(b1)", "v(b2)"]

# logic outputs, their nodes after the bridge and the core pins their kit buffers drive
CONTROLS = [("preset", "pre_s"), ("cp_en", "cpen_s"), ("sel_corr", "sel_s"), ("out_en", "oe_s"),
            ("pwcl_en", "pe_s"), ("b0", "b0_s"), ("b1", "b1_s"), ("b2", "b2_s")]
DRIVEN = {"vdd", "vddx", "src", "mis_s", "rst", "rdy_s", *(node for _, node in CONTROLS)}

# inner nodes of the transistor line and divider, which the settling run models
LINE = "xdll.xline."
MODELLED = (LINE, "xdll.xdiv.")
# the line's ports in the core, which the line's own run also sets
LINE_PORTS = ("t4", "t8", "tc", "tr")
LINE_RUN_CYCLES = 3


def includes(env, models=None):
    """Kit models, leaves and the core. models is a file with the fitted line and divider and a
    dll_core that uses them, in place of the transistor line and core."""
    defined = defined_subcircuits(env["netlist"])
    core = [f".include {models}"] if models else [f".include {ROOT / 'spice/vcdl.sp'}",
                                                   f".include {ROOT / 'spice/dll_core.sp'}"]
    return "\n".join([
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/pwcl.sp'}",
        *core,
        kit_cells(["sg13g2_buf_4", "sg13g2_buf_2", "sg13g2_buf_1"], defined),
    ])


# reference

def reference_edges(cycles):
    """Rising edges of the reference: START_PERIOD up to edge STEP_CYCLE, PERIOD after it."""
    index = np.arange(cycles + 1)
    return FIRST_EDGE + np.where(index <= STEP_CYCLE, index * START_PERIOD,
                                 STEP_CYCLE * START_PERIOD + (index - STEP_CYCLE) * PERIOD)


def period_at(times):
    """Reference period in force at each time."""
    return np.where(np.asarray(times) < FIRST_EDGE + STEP_CYCLE * START_PERIOD, START_PERIOD, PERIOD)


def reference_source(edges, vdd, shift=0.0):
    """The reference as a PWL of 50 ps edges and 30% duty, every edge moved earlier by shift."""
    points = [(0.0, 0.0)]
    for rise, following in zip(edges, edges[1:]):
        high = DUTY_IN * (following - rise)
        for t, v in ((rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)):
            if t - shift > points[-1][0]:
                points.append((t - shift, v))
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vref src 0 pwl({body})"


# decks

def core_lines(env, vdd, control_sources, models=None):
    return [
        includes(env, models),
        f"vdd vdd 0 {vdd}",
        f"vddx vddx 0 {vdd}",
        "xref ref_in src vddx 0 sg13g2_buf_4",
        *control_sources,
        "vmis mis_s 0 0",
        "xc0 missing mis_s vddx 0 sg13g2_buf_1",
        *(f"xc{pin} {pin} {node} vddx 0 sg13g2_buf_1" for pin, node in CONTROLS),
        "xdll ref_in clk_out clk_div preset cp_en sel_corr out_en pwcl_en missing b0 b1 b2",
        "+ early lock_det vctrl vc1 clk_corr vdd 0 dll_core",
        "Cload clk_out 0 200f",
        "Cdiv clk_div 0 10f",
    ]


def logic_sources(vdd, vvp):
    """Reset, the logic in d_cosim and its bridges. Bridge edges are set, since XSPICE defaults to 1 ns."""
    outputs = " ".join(node for _, node in CONTROLS)
    return [
        f"vrst rst 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + EDGE:.4e} {vdd})",
        "abits [%v(clk_div) %v(rst) %v(early) %v(lock_det)] [clk_div_d rst_d early_d lock_d] bits",
        f".model bits adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "alogic [clk_div_d rst_d early_d lock_d] [pre_d cpen_d sel_d oe_d pe_d b0_d b1_d b2_d rdy_d] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"alevels [pre_d cpen_d sel_d oe_d pe_d b0_d b1_d b2_d rdy_d] [{outputs} rdy_s] levels",
        f".model levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        # XSPICE lowers trtol to 1 when the deck has A devices, which only adds steps here since
        # no analog code model is in the deck, so the default of 7 is kept
        ".option xtrtol=7",
    ]


def main_deck(env, vdd, vvp, vctrl_start, vc1_start, cycles, data_file, names=None, models=None):
    """The run with the logic, on transistors or with the fitted line and divider (models).
    Given node names, the control section echoes each one's last value, which starts the run
    in lock; without them it lists the nodes."""
    # one edge more, since a PWL pulse needs the next edge to end it
    edges = reference_edges(cycles + 1)
    # stop in a low phase of the reference, where the next run's PWL can begin at 0 V
    stop = edges[-2] + 0.6 * PERIOD
    kind = "fitted line and divider" if models else "transistors"
    lines = [
        f"* DLL loop with its logic, {kind}, 30% input, period step onto 600 MHz",
        *core_lines(env, vdd, [reference_source(edges, vdd), *logic_sources(vdd, vvp)], models),
        f".ic v(vctrl)={vctrl_start:.4f} v(vc1)={vc1_start:.4f}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        # every node starts at 0 V but vctrl and vc1, since the operating point can fail to
        # converge, and the logic's preset clears the core's state
        f"tran {MAIN_STEP * 1e12:.0f}p {stop:.6e} uic",
        "rusage all",
        f"wrdata {data_file} {' '.join(WAVES)}",
    ]
    if names is None:
        lines.append("display")
    else:
        lines.append("let last = length(time) - 1")
        for name in names:
            lines += [f"let final = v({name})[last]", f"echo state {name} $&final"]
    return "\n".join(lines + [".endc", ".end"]), stop


def settling_names(names):
    """Nodes of the transistor run that the settling run also has."""
    return [name for name in names if not name.startswith(MODELLED)]


def line_names(names):
    """The transistor line's own nodes and its ports in the core, as the line's run calls them."""
    inner = {name: name[len("xdll."):] for name in names if name.startswith(LINE)}
    if not inner:
        raise BenchError("the transistor run lists no node inside the line")
    return {**inner, **{f"xdll.{port}": port for port in LINE_PORTS}}


def line_deck(env, vdd, band, line_g, vctrl, vc1, names):
    """The transistor line alone with its taps loaded as in the core, driven by the line gate's
    output (times from 0, volts) at the given vctrl and vc1 for LINE_RUN_CYCLES periods. It echoes
    the final voltage of every node that names maps, under the core's name.

    The fitted line holds each edge as a slewing ramp between its stages, which no state of the
    transistor line matches: a run in lock started from it loses the edge in flight and the next
    one. So the line's state comes from its own run over the last cycles of the settling run."""
    import line as line_bench
    from blocks import band_nets
    times, volts = line_g
    points = " ".join(f"{t:.5e} {v:.4f}" for t, v in zip(times, volts))
    bits = [f"vb{bit} b{bit} 0 {vdd if level == 'high' else 0}" for bit, level in enumerate(band_nets(band).values())]
    defined = defined_subcircuits(env["netlist"])
    lines = [
        "* the transistor line alone, for the state that the run in lock starts from",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/vcdl.sp'}",
        kit_cells(["sg13g2_inv_1"], defined),
        f"vdd vdd 0 {vdd}",
        "vforce force 0 0",
        f"vvctrl vctrl 0 {vctrl:.5f}",
        f"vvc1 vc1 0 {vc1:.5f}",
        *bits,
        f"vin line_g 0 pwl({points})",
        "xline line_g t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd 0 vcdl",
        *line_bench.tap_loads(),
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {FINE_STEP * 1e12:.0f}p {times[-1]:.6e}",
        "let last = length(time) - 1",
    ]
    for core_name, own in names.items():
        lines += [f"let final = v({own})[last]", f"echo state {core_name} $&final"]
    return "\n".join(lines + [".endc", ".end"])


def line_gate_tail(wave, stop):
    """The line gate's output over the settling run's last LINE_RUN_CYCLES periods, from 0."""
    t = wave["time"]
    begin = stop - LINE_RUN_CYCLES * PERIOD
    keep = (t > begin) & (t <= stop)
    times = np.concatenate(([0.0], t[keep] - begin))
    volts = np.concatenate(([np.interp(begin, t, wave["v(xdll.line_g)"])], wave["v(xdll.line_g)"][keep]))
    if times[-1] < LINE_RUN_CYCLES * PERIOD * 0.99:
        raise BenchError("the settling run ends before its last cycles of the line gate")
    return times, volts


def lock_deck(env, vdd, states, start, data_file, vctrl, vc1):
    """Ten cycles on transistors alone from the settling run's last state: every node that both
    runs share, the line's nodes from its own run, and the logic's outputs held at their final
    levels, with vctrl and vc1 as given and an 8 ps step."""
    edges = reference_edges(STEP_CYCLE + 1)
    cycles = int(np.ceil((start - edges[-1]) / PERIOD)) + LOCKED_CYCLES + 2
    edges = np.concatenate((edges, edges[-1] + PERIOD * np.arange(1, cycles + 1)))
    held = [f"v{node} {node} 0 {round(states[node] / vdd) * vdd:g}" for _, node in CONTROLS]
    values = {name: value for name, value in states.items() if name not in DRIVEN}
    values.update(vctrl=vctrl, vc1=vc1)
    stop = LOCKED_CYCLES * PERIOD + 0.3 * PERIOD
    lines = [
        "* DLL loop on transistors at 600 MHz, started in lock from the settling run",
        *core_lines(env, vdd, [reference_source(edges, vdd, shift=start), *held]),
        ".ic", *(f"+ v({name})={value:.6g}" for name, value in values.items()),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {FINE_STEP * 1e12:.0f}p {stop:.6e}",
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
    names = re.findall(r"(?m)^\s+(\S+)\s+: voltage, real", log)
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
    edges = reference_edges(STEP_CYCLE + 1000)
    return int(np.searchsorted(edges, time_s))


def sequence(wave, vdd):
    """Release from the acquisition preset, hand-off and output enable, as times or None."""
    t = wave["time"]
    level = vdd / 2
    events = {
        "release": crossings(t, wave["v(preset)"], level, "fall"),
        "handoff": crossings(t, wave["v(sel_corr)"], level, "rise"),
        "enable": crossings(t, wave["v(out_en)"], level, "rise"),
    }
    # preset falls once before the logic has driven it, while the buffers power up
    rises = crossings(t, wave["v(preset)"], level, "rise")
    events["release"] = events["release"][events["release"] > rises[0]] if rises.size else rises
    return {name: float(edges[0]) if edges.size else None for name, edges in events.items()}


def run_figures(wave, vdd, times):
    """Hand-off and step response from the run with the logic."""
    t = wave["time"]
    level = vdd / 2
    ref = crossings(t, wave["v(xdll.ref_g)"], level, "rise")
    fb = crossings(t, wave["v(xdll.fb_g)"], level, "rise")
    handoff, enable = times["handoff"], times["enable"]
    step_at = reference_edges(STEP_CYCLE)[-1]
    if enable > step_at - 10 * START_PERIOD:
        raise BenchError(f"out_en rose at cycle {cycle_of(enable)}, too close to the period step at cycle {STEP_CYCLE}")

    # the multiplexer switches on a falling edge after sel_corr, so two cycles are left out
    before = float(np.mean(nearest_offsets(within(ref, handoff - 8 * START_PERIOD, handoff - START_PERIOD), fb)))
    after = float(np.mean(nearest_offsets(within(ref, handoff + 3 * START_PERIOD, handoff + 11 * START_PERIOD), fb)))
    around = within(ref, handoff - 2 * START_PERIOD, handoff + 4 * START_PERIOD)
    missed = int(np.sum(np.abs(nearest_offsets(around, fb)) > START_PERIOD / 2))

    # the first comparison at the new period is at the reference edge after the step's edge
    settled = phase_error(within(ref, step_at - SETTLED * START_PERIOD, step_at),
                          within(fb, step_at - SETTLED * START_PERIOD + START_PERIOD / 2, step_at), START_PERIOD)
    response_edges = within(ref, step_at + PERIOD / 2, np.inf)[:RESPONSE]
    if response_edges.size < RESPONSE:
        raise BenchError(f"only {response_edges.size} reference edges after the period step")
    response = nearest_offsets(response_edges, fb) - settled

    out = wave["v(clk_out)"]
    after_enable = t >= enable
    around = (t >= handoff - 5 * START_PERIOD) & (t <= handoff + 10 * START_PERIOD)
    narrowest = min(narrowest_phase(t[after_enable], out[after_enable], level, period_at),
                    narrowest_phase(t[around], wave["v(xdll.fbm)"][around], level, period_at))

    last = within(ref, t[-1] - SETTLED * PERIOD, t[-1])
    lock = wave["v(lock_det)"]
    vc1 = wave["v(vc1)"]
    before_step = (t >= step_at - 20 * START_PERIOD) & (t <= step_at)
    return {
        "handoff_step_ps": (after - before) * 1e12,
        "handoff_missed_edges": missed,
        "step_offset_ps": settled * 1e12,
        "run_worst_edge_ps": float(np.max(np.abs(nearest_offsets(last, fb)))) * 1e12,
        "run_lock_det_held": int(bool(np.all(lock[t >= handoff] > level))),
        "run_min_pulse_pct": narrowest * 100,
        "duty_before_step_pct": float(np.mean(duty_cycles(t[before_step], out[before_step], level))) * 100,
        "vc1_drift_mv": float(np.ptp(vc1[before_step])) * 1e3,
    }, response


def band_held(wave, vdd, band, after):
    """The band pins hold band from a time on, since the fitted line knows one band only."""
    t = wave["time"]
    for bit in range(3):
        level = wave[f"v(b{bit})"][t >= after]
        want = vdd if band >> bit & 1 else 0.0
        if np.any(np.abs(level - want) > vdd / 4):
            return False
    return True


def locked_figures(wave, vdd, run_end_offset):
    """Figures of the ten cycles on transistors in lock at 600 MHz."""
    t = wave["time"]
    level = vdd / 2
    window = (t[-1] - (LOCKED_CYCLES - 2) * PERIOD, t[-1])
    ref = crossings(t, wave["v(xdll.ref_g)"], level, "rise")
    fb = crossings(t, wave["v(xdll.fb_g)"], level, "rise")
    settled_ref = within(ref, *window)
    if fb.size == 0 or settled_ref.size == 0:
        raise BenchError("the run in lock has no feedback or no reference edge")
    # fb - ref against the nearest feedback edge, so that an edge the loop lost shows as a
    # large error rather than stopping the bench
    offsets = nearest_offsets(settled_ref, fb)
    offset = float(np.mean(offsets))
    jump = float(np.mean(nearest_offsets(ref[:3], fb))) - run_end_offset

    out = wave["v(clk_out)"]
    mask = (t >= window[0]) & (t <= window[1])
    duty = float(np.mean(duty_cycles(t[mask], out[mask], level)))
    worst_edge = float(np.max(np.abs(offsets)))
    vctrl = wave["v(vctrl)"][mask]
    held = worst_edge < PERIOD / 16 and 0.35 <= np.min(vctrl) and np.max(vctrl) <= vdd - 0.35
    return {
        "tail_locked": int(held),
        "worst_edge_ps": worst_edge * 1e12,
        "tail_lock_det_held": int(bool(np.all(wave["v(lock_det)"] > level))),
        "phase_err_ps": abs(offset) * 1e12,
        "phase_offset_ps": offset * 1e12,
        "restart_jump_ps": jump * 1e12,
        "duty_pct": duty * 100,
        "duty_err_pct": abs(duty - 0.5) * 100,
        "dj_pp_ps": tie_pp(within(crossings(t, out, level, "rise"), *window)) * 1e12,
        "tail_min_pulse_pct": narrowest_phase(t, out, level, lambda times: np.full(np.shape(times), PERIOD)) * 100,
        "power_mw": average_power(t, wave["i(vdd)"], vdd, *window) * 1e3,
        "vctrl_end_v": float(np.mean(vctrl)),
        "vc1_end_v": float(np.mean(wave["v(vc1)"][mask])),
    }


def correction_figures(wave, vdd):
    """The run that starts with the line slow: the feedback must come late, the pump must raise
    vctrl and the error must shrink."""
    t = wave["time"]
    level = vdd / 2
    ref = crossings(t, wave["v(xdll.ref_g)"], level, "rise")
    fb = crossings(t, wave["v(xdll.fb_g)"], level, "rise")
    if ref.size < 7:
        raise BenchError(f"the correction run has only {ref.size} reference edges")
    vctrl = wave["v(vctrl)"]
    move = float(vctrl[-1] - vctrl[0])
    # a feedback edge lost during the run is a failed correction, not a failed bench
    lost = max(0, int(ref.size - 1 - fb.size))
    if fb.size < 2:
        return {"sign_vctrl_move_mv": move * 1e3, "sign_lost_edges": lost, "correction_right_sign": 0}
    errors = nearest_offsets(ref[1:], fb)
    first, last = float(np.mean(errors[:2])), float(np.mean(errors[-2:]))
    right = first > 0 and move > 0 and abs(last) < abs(first) and lost == 0
    return {"sign_error_first_ps": first * 1e12, "sign_error_last_ps": last * 1e12,
            "sign_vctrl_move_mv": move * 1e3, "sign_lost_edges": lost, "correction_right_sign": int(right)}


# model

def corner_model(env):
    from blocks import shared_blocks
    sys.path.insert(0, str(ROOT))
    import model
    from model import analysis

    record, reused = shared_blocks(env)
    params = model.Params(record, env["corner"])
    band = analysis.search_band(params, PERIOD)
    if band is None:
        raise BenchError("no band is faster than 600 MHz at vsearch in the block benches")
    try:
        vc1, _ = analysis.duty_rest(params, band, FREF)
        vctrl = analysis.lock_vctrl(params, band, PERIOD, vc1)
    except analysis.ModelError as error:
        raise BenchError(f"the model has no lock point: {error}") from None
    return params, band, vc1, vctrl, reused


def duty_settling_cycles(params, band):
    """Cycles that the model's duty loop takes to bring vc1 from vmid to within VC1_SETTLED of its
    rest point, in lock at 600 MHz; DUTY_LIMIT if it never gets there."""
    from model import analysis
    try:
        core, controls = analysis.locked_core(params, FREF, band, DUTY_IN, vc1=params.vmid)
        rest, _ = analysis.duty_rest(params, band, FREF)
    except analysis.ModelError as error:
        raise BenchError(f"the model has no duty loop to time: {error}") from None
    for cycle in range(1, DUTY_LIMIT + 1):
        core.cycle(controls)
        if abs(core.vc1 - rest) < VC1_SETTLED:
            return cycle
    return DUTY_LIMIT


def model_response(params, band, vc1):
    from model import analysis
    try:
        return analysis.period_step_response(params, 1 / START_PERIOD, band, PERIOD / START_PERIOD - 1, RESPONSE,
                                             vc1=vc1)
    except analysis.ModelError as error:
        raise BenchError(f"the model has no step response to compare: {error}") from None


# fitted line and divider

def line_loads(env, folder, band, vctrl, vc1):
    """Capacitance of the transistor line on vctrl, vc1 and its input, wires included, at the
    lock point, for the fitted line to present."""
    from blocks import Deck, band_nets, echoed
    deck = Deck(env, "line loads on vctrl, vc1 and the input")
    deck.add(f".include {ROOT / 'spice/vcdl.sp'}", f"vdd vdd 0 {env['vdd']}", f"vhigh high 0 {env['vdd']}",
             f"vac1 vctrl 0 dc {vctrl:.4f} ac 1", f"vac2 vc1 0 dc {vc1:.4f} ac 1", "vac3 in 0 dc 0 ac 1")
    bits = " ".join(str(net) for net in band_nets(band).values())
    deck.add(f"xline in t4 t8 tc tr vctrl vc1 {bits} vdd 0 vcdl")
    control = ["ac lin 1 10meg 10meg"] + [f"let c{k} = -imag(i(vac{k})) / (2 * pi * frequency)" for k in (1, 2, 3)]
    control += [f"echo load {k} $&c{k}" for k in (1, 2, 3)]
    loads = echoed(deck.run(folder, "line_loads", control), "load")
    if set(loads) != {1, 2, 3} or not all(1e-15 < abs(value) < 10e-12 for value in loads.values()):
        raise BenchError(f"the line's loads did not measure ({loads}); see line_loads.log")
    return abs(loads[1]), abs(loads[2]), abs(loads[3])


def write_models(env, folder, params, band, vctrl, vc1):
    import fitted
    try:
        line = fitted.fit(params, band, folder)
        core = fitted.core_with_models((ROOT / "spice/dll_core.sp").read_text())
    except fitted.FitError as error:
        raise BenchError(f"fitted line: {error}") from None
    vctrl_load, vc1_load, input_load = line_loads(env, folder, band, vctrl, vc1)
    print(f"line_vctrl_load_ff = {vctrl_load * 1e15:.2f}")
    print(f"line_vc1_load_ff = {vc1_load * 1e15:.2f}")
    path = folder / "models.sp"
    path.write_text("* generated by benches/loop.py: fitted line and divider, and dll_core with them\n"
                    + fitted.line_model(line, params.vdd, vctrl_load, vc1_load, input_load)
                    + fitted.divider_model(params.vdd) + core)
    return path


def main():
    env = environment()
    vdd = float(env["vdd"])
    if sys.argv[1:] == ["model"]:
        from blocks import model_bench
        model_bench(env)
        return
    folder = Path(env["dir"])

    started = time.monotonic()
    params, band, vc1, vctrl_lock, reused = corner_model(env)
    print(f"blocks_s = {time.monotonic() - started:.1f}")
    print(f"blocks_reused = {int(reused)}")
    print(f"band = {band}")
    print(f"vpreset_v = {params.vpreset:.4f}")
    print(f"vc1_start_v = {vc1:.4f}")
    vvp = build_logic(folder, band)

    # ten cycles on transistors time a one-run form and list the nodes
    deck, _ = main_deck(env, vdd, vvp.name, params.vpreset, vc1, TIMING_CYCLES, "loop_ten.txt")
    (folder / "loop_ten.sp").write_text(deck)
    log, seconds = run_ngspice(folder / "loop_ten.sp", folder / "loop_ten.log")
    listed = node_names(log)
    names = settling_names(listed)
    cycles = STEP_CYCLE + RESPONSE
    duty_cycles_needed = duty_settling_cycles(params, band)
    planned = cycles + duty_cycles_needed + FINE_COST * LOCKED_CYCLES
    print(f"ten_cycles_s = {seconds:.1f}")
    print(f"duty_settling_cycles = {duty_cycles_needed}")
    print(f"planned_cycles = {planned:.0f}")
    print(f"projected_one_run_min = {transient_seconds(log) / TIMING_CYCLES * planned / 60:.1f}")
    print(f"cycle_budget = {CYCLE_BUDGET}")
    if planned <= CYCLE_BUDGET:
        raise BenchError(f"the plan of {planned:.0f} cycles fits one run, which this bench does not build")

    # settling run
    models = write_models(env, folder, params, band, vctrl_lock, vc1)
    deck, stop = main_deck(env, vdd, vvp.name, params.vpreset, vc1, cycles, "settle.txt", names, models)
    (folder / "settle.sp").write_text(deck)
    log, seconds = run_ngspice(folder / "settle.sp", folder / "settle.log")
    print(f"settle_s = {seconds:.1f}")
    wave = read_wrdata(folder / "settle.txt", WAVES)
    times = sequence(wave, vdd)
    for name, when in times.items():
        print(f"{name}_cycle = {cycle_of(when) if when is not None else -1}")
    if times["handoff"] is None or times["enable"] is None:
        plot_lock(wave, None, stop, vdd, folder / "loop_lock.png", env["corner"])
        raise BenchError("the logic never handed off or never enabled the output; see loop_lock.png")
    # the band register is written on the first clk_div edge after reset, so the pins are
    # checked from the acquisition's release on
    if not band_held(wave, vdd, band, times["release"]):
        raise BenchError(f"the logic left band {band}, which the fitted line can't follow")
    figures, response = run_figures(wave, vdd, times)
    states = final_states(log, names)
    run_end = within(crossings(wave["time"], wave["v(xdll.ref_g)"], vdd / 2, "rise"), stop - 3.2 * PERIOD, stop)
    end_offset = float(np.mean(nearest_offsets(run_end, crossings(wave["time"], wave["v(xdll.fb_g)"], vdd / 2, "rise"))))

    # On transistors, in lock and with the line slowed. The duty loop takes thousands of cycles,
    # so vc1 starts at its rest point from the block benches, and vctrl moves to keep the
    # feedback delay that the settling run ended with.
    vctrl = states["vctrl"] + (params.trim(vc1) - params.trim(states["vc1"])) / params.kdl(band, states["vctrl"])
    shift = -SIGN_OFFSET / params.kdl(band, vctrl)
    runs = {"locked": vctrl, "correction": vctrl + shift}
    print(f"vc1_settled_v = {states['vc1']:.4f}")
    tail = line_gate_tail(wave, stop)
    mapped = line_names(listed)
    for name, start_vctrl in runs.items():
        (folder / f"{name}_line.sp").write_text(line_deck(env, vdd, band, tail, start_vctrl, vc1, mapped))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_ngspice, folder / f"{name}_line.sp", folder / f"{name}_line.log") for name in runs}
        line_states = {name: final_states(job.result()[0], list(mapped)) for name, job in jobs.items()}
    for name, start_vctrl in runs.items():
        start_states = {**states, **line_states[name]}
        (folder / f"{name}.sp").write_text(lock_deck(env, vdd, start_states, stop, f"{name}.txt", start_vctrl, vc1))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_ngspice, folder / f"{name}.sp", folder / f"{name}.log") for name in runs}
        for name, job in jobs.items():
            print(f"{name}_s = {job.result()[1]:.1f}")
    locked = read_wrdata(folder / "locked.txt", WAVES)
    figures.update(locked_figures(locked, vdd, end_offset))
    figures.update(correction_figures(read_wrdata(folder / "correction.txt", WAVES), vdd))
    figures["delay_periods"] = params.feedback_delay(band, figures["vctrl_end_v"], figures["vc1_end_v"]) / PERIOD

    figures["locked"] = int(figures["tail_locked"] and figures["run_worst_edge_ps"] < PERIOD / 16 * 1e12
                            and figures["correction_right_sign"] and 0.9 < figures["delay_periods"] < 1.1)
    figures["lock_det_held"] = int(figures["run_lock_det_held"] and figures["tail_lock_det_held"])
    # the row asks for the narrowest pulse at the hand-off, which the settling run holds
    figures["min_pulse_pct"] = figures["run_min_pulse_pct"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    plot_lock(wave, locked, stop, vdd, folder / "loop_lock.png", env["corner"])

    # the model starts from the settling run's vc1 at the step, since the duty loop is still moving
    step = PERIOD - START_PERIOD
    vc1_step = float(np.interp(reference_edges(STEP_CYCLE)[-1], wave["time"], wave["v(vc1)"]))
    print(f"vc1_step_v = {vc1_step:.4f}")
    modelled = model_response(params, band, vc1_step)
    (folder / "step_response.txt").write_text("".join(f"{a:.4e} {b:.4e}\n" for a, b in zip(response, modelled)))
    print(f"tau_cycles = {response_tau(response, -step):.4g}")
    print(f"model_tau_cycles = {response_tau(modelled, -step):.4g}")
    print(f"model_err_pct = {response_error_pct(response, modelled, step):.4g}")


def plot_lock(wave, tail, stop, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    for data, shift in ((wave, 0.0), (tail, stop))[: 1 if tail is None else 2]:
        t = data["time"] + shift
        ref = crossings(t, data["v(xdll.ref_g)"], vdd / 2, "rise")
        fb = crossings(t, data["v(xdll.fb_g)"], vdd / 2, "rise")
        axes[0].plot(t * 1e9, data["v(vctrl)"], color="C0", label="vctrl" if not shift else None)
        axes[0].plot(t * 1e9, data["v(vc1)"], color="C1", label="vc1" if not shift else None)
        axes[1].plot(ref * 1e9, nearest_offsets(ref, fb) * 1e12, ".", color="C0", markersize=2)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="best", fontsize=8)
    axes[1].set_ylabel("fb - ref (ps)")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylim(-300, 300)
    t = wave["time"]
    times = sequence(wave, vdd)
    marks = [times["handoff"], times["enable"], reference_edges(STEP_CYCLE)[-1], stop]
    for axis in axes:
        for mark in marks:
            if mark is not None and mark <= t[-1] + 1e-12:
                axis.axvline(mark * 1e9, color="grey", linewidth=0.5)
    axes[0].set_title(f"Settling run (fitted line), then transistors in lock; 588 to 600 MHz, 30% input, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
