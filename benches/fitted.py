"""Behavioural delay line and divider for the loop's settling run, fitted to the block measurements."""

import re
import subprocess
from pathlib import Path

import numpy as np

# Each stage is a node that slews towards the supply or ground, at a rate set by vctrl, with
# soft limits so that the simulator's step control sees every edge.
STAGE_CAP = 10e-15
SWING = 0.25
INPUT_WIDTH = 0.1
# the trimmed cell's falling edge, which nothing downstream times
FALL_SLEW = 2e10
# each line stage is this many slewing sections, so that a 30% pulse keeps its width
SECTIONS = 2
CALIBRATION_STEPS = 16
CALIBRATION_PERIOD = 10e-9
TABLE_POINTS = 41


class FitError(RuntimeError):
    pass


def stage(name, source, node, slew, vdd, fall=None):
    """A slewing stage from source to node; slew is an expression in V/s, fall the falling one."""
    target = f"{vdd / 2:g}*(1+tanh((v({source})-{vdd / 2:g})/{INPUT_WIDTH:g}))"
    rate = slew if fall is None else f"(({target}) > v({node}) ? {slew} : {fall})"
    return [f"B{name} 0 {node} I = {STAGE_CAP:g}*{rate}*tanh(({target} - v({node}))/{SWING:g})",
            f"C{name} {node} 0 {STAGE_CAP:g}"]


def table(variable, xs, ys):
    pairs = ", ".join(f"{x:.5g}, {y:.6g}" for x, y in zip(xs, ys))
    return f"pwl(v({variable}), {pairs})"


# calibration: delay against slew, with every stage of a chain alike

def chain(prefix, count, slew, vdd):
    """count stages of one slew from src, named prefix_1 to prefix_count."""
    lines, previous = [], "src"
    for number in range(1, count + 1):
        node = f"{prefix}_{number}"
        lines += stage(node, previous, node, f"{slew:.6g}", vdd)
        previous = node
    return lines


def calibration_deck(slews, trim_slews, line_slew, vdd, data):
    """Lines of eight stages, one a slew, and for the trimmed cell a line at line_slew followed
    by one rising-slew stage, one a trim slew. Every line is driven by the same 50 ps edges."""
    half = CALIBRATION_PERIOD / 2
    lines = ["behavioural stage calibration",
             f"vin src 0 pulse(0 {vdd:g} 0.2n 50p 50p {half - 50e-12:.4e} {CALIBRATION_PERIOD:.4e})"]
    probes = []
    for index, slew in enumerate(slews):
        lines += chain(f"l{index}", 8 * SECTIONS, slew, vdd)
        probes += [f"v(l{index}_{8 * SECTIONS})"]
    for index, slew in enumerate(trim_slews):
        lines += chain(f"t{index}", 4 * SECTIONS, line_slew, vdd)
        lines += stage(f"t{index}_c", f"t{index}_{4 * SECTIONS}", f"t{index}_c", f"{slew:.6g}", vdd, fall=f"{FALL_SLEW:g}")
        probes += [f"v(t{index}_{4 * SECTIONS})", f"v(t{index}_c)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option method=trap",
              f"tran 2p {2.2 * CALIBRATION_PERIOD:.4e}", f"wrdata {data} v(src) {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_delay(time, start, end, level, after):
    """From start's rise to end's next rise, for the first rise of start after a time."""
    def rises(values):
        above = values >= level
        index = np.flatnonzero(~above[:-1] & above[1:])
        share = (level - values[index]) / (values[index + 1] - values[index])
        return time[index] + share * (time[index + 1] - time[index])
    begin = rises(start)
    begin = begin[begin > after]
    if begin.size == 0:
        raise FitError("a calibration chain never rose")
    finish = rises(end)
    finish = finish[finish > begin[0]]
    if finish.size == 0:
        raise FitError("a calibration chain's output never rose")
    return float(finish[0] - begin[0])


def calibrate(folder, vdd, slews, trim_slews, line_slew):
    """Per-stage delay of the line at each slew and rising delay of the trimmed stage at each
    trim slew, from one ngspice run."""
    folder = Path(folder)
    data = folder / "calibration.txt"
    deck = folder / "calibration.sp"
    deck.write_text(calibration_deck(slews, trim_slews, line_slew, vdd, data.name))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "calibration.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data.is_file() or re.search(r"(?i)error|aborted", done.stdout + done.stderr):
        raise FitError(f"the calibration run failed; see {folder / 'calibration.log'}")
    rows = np.loadtxt(data, skiprows=1, ndmin=2)
    time, source = rows[:, 0], rows[:, 1]
    columns = rows[:, 2:]
    after = CALIBRATION_PERIOD
    line = [rising_delay(time, source, columns[:, k], vdd / 2, after) / 8 for k in range(len(slews))]
    offset = len(slews)
    trim = [rising_delay(time, columns[:, offset + 2 * k], columns[:, offset + 2 * k + 1], vdd / 2, after)
            for k in range(len(trim_slews))]
    return np.array(line), np.array(trim)


def invert(delays, slews, wanted, what):
    """The slew that gives each wanted delay, by interpolation in log-log."""
    delays, slews, wanted = (np.asarray(values, dtype=float) for values in (delays, slews, wanted))
    order = np.argsort(delays)
    if np.any(np.diff(delays[order]) <= 0):
        raise FitError(f"the {what} delay is not monotonic in its slew")
    if wanted.min() < delays.min() or wanted.max() > delays.max():
        raise FitError(f"{what} delays of {wanted.min() * 1e12:.1f} to {wanted.max() * 1e12:.1f} ps lie outside "
                       f"the calibrated {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    return np.exp(np.interp(np.log(wanted), np.log(delays[order]), np.log(slews[order])))


# the fit

def stage_delays(params, band, vctrl):
    """Each of the eight stages' delay, from the feedback delay less g, p and the trimmed cell at vmid."""
    total = np.array([params.line(band, v) for v in vctrl])
    stages = (total - params.g - params.p - params.trim(params.vmid)) / 8
    if np.any(stages <= 0):
        raise FitError(f"band {band}: g, p and the trimmed cell exceed the measured feedback delay")
    return stages


def fit(params, band, folder):
    """Slew tables of the line over vctrl and of the trimmed cell over vc1, for one band."""
    vdd = params.vdd
    vctrl = np.linspace(params.line_vctrl[0], params.line_vctrl[-1], TABLE_POINTS)
    stages = stage_delays(params, band, vctrl)
    # slew goes as one over delay, so both tables are dense where the bench's are sparse
    vc1 = np.linspace(params.trim_vc1[0], params.trim_vc1[-1], TABLE_POINTS)
    trims = np.array([params.trim(v) for v in vc1])

    # a section of this form takes about 0.55 V / slew
    slews = np.geomspace(0.4 * SECTIONS / stages.max(), 0.8 * SECTIONS / stages.min(), CALIBRATION_STEPS)
    line_slew = 0.55 * SECTIONS / float(np.median(stages))
    trim_slews = np.geomspace(0.4 / trims.max(), 0.8 / trims.min(), CALIBRATION_STEPS)
    line_delays, trim_delays = calibrate(folder, vdd, slews, trim_slews, line_slew)
    return {
        "band": band,
        "vctrl": vctrl, "line_slew": invert(line_delays, slews, stages, "line stage"), "stage_delay": stages,
        "vc1": vc1, "trim_slew": invert(trim_delays, trim_slews, trims, "trimmed cell"), "trim_delay": trims,
    }


def line_model(fitted, vdd, vctrl_cap, vc1_cap, input_cap):
    """vcdl_model, with vcdl's ports. The band pins are left open, since the run holds one band."""
    lines = [f"* vcdl_model: the line of band {fitted['band']} as slewing stages, fitted to the line and",
             "* trimmed cell benches; taps are buffered so that their loads do not move the fit",
             ".subckt vcdl_model in t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss",
             f"Cin in vss {input_cap:.4g}",
             f"Cvctrl vctrl vss {vctrl_cap:.4g}",
             f"Cvc1 vc1 vss {vc1_cap:.4g}",
             f"Bslew slew vss V = {table('vctrl', fitted['vctrl'], fitted['line_slew'] / 1e9)}",
             f"Btrim trim vss V = {table('vc1', fitted['vc1'], fitted['trim_slew'] / 1e9)}"]
    previous = "in"
    for number in range(1, 9):
        for section in range(1, SECTIONS):
            node = f"s{number}_{section}"
            lines += stage(f"s{number}_{section}", previous, node, "1e9*v(slew)", vdd)
            previous = node
        node = f"s{number}"
        lines += stage(f"s{number}", previous, node, "1e9*v(slew)", vdd)
        previous = node
    for name in ("tc", "tr"):
        lines += stage(f"{name}_int", "s8", f"{name}_int", "1e9*v(trim)", vdd, fall=f"{FALL_SLEW:g}")
    lines += ["Bt4 t4 vss V = v(s4)", "Bt8 t8 vss V = v(s8)", "Btc tc vss V = v(tc_int)", "Btr tr vss V = v(tr_int)",
              ".ends vcdl_model"]
    return "\n".join(lines) + "\n"


def divider_model(vdd):
    """div8_model, with div8's ports: three toggle flip-flops on rising edges."""
    return "\n".join([
        "* div8_model: the divider as XSPICE toggle flip-flops",
        ".subckt div8_model clk out vdd vss",
        "aclk [clk] [clk_d] div_in",
        f".model div_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        "aone one div_one",
        ".model div_one d_pullup",
        "a1 one clk_d NULL NULL q1 q1b div_tff",
        "a2 one q1 NULL NULL q2 q2b div_tff",
        "a3 one q2 NULL NULL q3 q3b div_tff",
        ".model div_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)",
        "aout [q3] [out] div_out",
        f".model div_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p)",
        ".ends div8_model",
    ]) + "\n"


def core_with_models(core_text):
    """dll_core with the line and the divider replaced by their models."""
    text, lines = re.subn(r"(?m)^(xline\s.*\s)vcdl[ \t]*$", r"\1vcdl_model", core_text)
    text, dividers = re.subn(r"(?m)^(xdiv\s.*\s)div8[ \t]*$", r"\1div8_model", text)
    if lines != 1 or dividers != 1:
        raise FitError("dll_core has no single xline vcdl and xdiv div8 instance to replace")
    return text
