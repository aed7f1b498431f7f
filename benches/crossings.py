#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, and the drawn line's bench at two."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/dll.toml"
CROSSINGS = {
    "slow_cold": ("ss", "1.14", "-40", "slow (wcs)"),
    "fast_hot_low": ("ff", "1.14", "125", "fast (bcs)"),
    "slow_fast_passives": ("ss", "1.14", "125", "fast (bcs)"),
    "fast_slow_passives": ("ff", "1.26", "-40", "slow (wcs)"),
}
BENCHES = ["rx", "start_ctl", "pfd", "cp", "dstage", "tcell", "pgen", "htd", "dpump", "gmux",
           "lockdet", "bias", "outgate", "obuf", "div8"]

# htd and tcell run a string of decks each, so they go last
LONG = ["htd", "tcell"]
WORKERS = 2
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SHOWN = re.compile(rf"[A-Za-z_]\w*=(?:none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma \S+\))?)?)")

# the line bench on the extracted line, at two crossings
DRAWN_BENCH = "line"
DRAWN_CELL = "vcdl"
DRAWN_CROSSINGS = ["slow_cold", "fast_hot_low"]
DRAWN_ROWS = {"band_fmax": "fmax_mhz", "band_fmin": "fmin_mhz", "band_overlap": "overlap_pct",
              "line_margin": "fmax_margin_pct"}
DRAWN_DOC = Path("doc/crossings_drawn.rst")

# the loop bench, both runs, on the extracted line, at two crossings
LOOP_BENCH = "loop"
LOOP_CROSSINGS = ["slow_cold", "fast_hot_low"]
LOOP_ROWS = {"lock_corners": "locked", "duty": "duty_err_pct", "phase_error": "phase_err_ps",
             "min_pulse": "min_pulse_pct", "lock_300": "locked_300", "duty_300": "duty_err_300_pct",
             "phase_error_300": "phase_err_300_ps", "min_pulse_300": "min_pulse_300_pct"}
LOOP_DOC = Path("doc/crossings_loop.rst")
# the loop page's columns: heading and figure, the 300 MHz run's figure taking its suffix before the unit
LOOP_COLUMNS = [("Locked", "locked"), ("Duty at rest (%)", "duty_pct"), ("Fine cycles' duty (%)", "duty_fine_pct"),
                ("dpump's error (% of T)", "dpump_err_pct"), ("At rest", "at_rest"), ("Cell reaches", "trim_reach"),
                ("vc1 (V)", "vc1_end_v"), ("vc1 drift (V a cycle)", "vc1_drift"),
                ("Phase error, rxo to clk_corr (ps)", "phase_offset_ps"),
                ("Detector offset (ps)", "phase_det_offset_ps"), ("Narrowest pulse (%)", "min_pulse_pct"),
                ("Jitter, peak to peak (ps)", "dj_pp_ps"), ("Model error (%)", "model_err_pct"),
                ("Retries", "retries"), ("pwcl_en cycle", "pwcl_cycle"), ("Cycles with the logic", "main_cycles")]
LOOP_RUNS = {"600 MHz, 30%": "", "300 MHz, 60%": "_300"}


def summary(printed, bench, corner):
    """What `signoff sim` says about one bench at one corner: its figures or why it did not run."""
    prefix = f"{bench} {corner}:"
    for line in printed.splitlines():
        if line.startswith(prefix):
            return line[len(prefix):].strip()
    lines = [line.strip() for line in printed.splitlines() if line.strip()]
    raise ValueError(f"no line for {bench} at {corner}" + (f", last line: {lines[-1]}" if lines else ", no output"))


def ran(said):
    """True where the summary lists figures, False where it gives a fault."""
    items = re.sub(r" and \d+ more$", "", said).split(", ")
    return all(SHOWN.fullmatch(item) for item in items)


def parse_figures(log):
    """Every 'name = number' line of a run's log, the last value of each; a failed measure stays nan."""
    figures = {}
    for line in log.splitlines():
        failed = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*failed\b", line)
        match = re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(\s|$)(.*)", line)
        if failed:
            figures[failed[1].lower()] = math.nan
        elif match and not match[4].startswith("bytes"):
            name = match[1].lower()
            figures[name] = math.nan if math.isnan(figures.get(name, 0.0)) else float(match[2])
    if not figures:
        raise ValueError("the log has no line 'name = number'")
    return figures


def parse_rows(printed):
    """Rows that `signoff sim` judged, as (row, status, what it says)."""
    rows = []
    for line in printed.splitlines():
        if line.startswith("row "):
            match = re.fullmatch(r"row (\w+), ([a-z ]+): (.*)", line.strip())
            if not match:
                raise ValueError(f"cannot read {line.strip()!r}")
            rows.append((match[1], match[2], match[3]))
    return rows


def missed(status):
    return not status.startswith(("met", "measured"))


def log_hint(log):
    """The lines of a failed run's log that say which deck stopped and why."""
    found = [line.strip() for line in log.splitlines() if re.search(r"failed on|Timestep too small|op failed", line)]
    return " ".join(dict.fromkeys(found[:3]))


def order(benches):
    """Short decks first, then the command benches, each at every crossing."""
    ranked = [bench for bench in benches if bench not in LONG] + [bench for bench in benches if bench in LONG]
    return [(bench, corner) for bench in ranked for corner in CROSSINGS]


def stem(bench, corner, drawn=False):
    """Name of a run's folder under build/crossings; a drawn run never shares one with a schematic run."""
    return f"{bench}.{corner}" + ".drawn" * drawn


def command(bench, corner, drawn=False):
    schematic = [] if drawn else ["--schematic"]
    # CI's configuration runs the loop at 600 MHz alone
    runs = ["-D", "loop_runs=600 300"] if bench == LOOP_BENCH else []
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, *schematic, *runs,
            "--out", str(OUT / stem(bench, corner, drawn))]


def run(bench, corner, drawn=False):
    done = subprocess.run(command(bench, corner, drawn), capture_output=True, text=True)

    # signoff empties the run folder first, so its printout is kept beside it
    (OUT / f"{stem(bench, corner, drawn)}.txt").write_text(done.stdout + done.stderr)
    return collect(bench, corner, drawn)


def extracted(netlist, cell):
    """True where a bench's netlist holds the cell as signoff extracted it."""
    return re.search(rf"^\* {cell}, extracted by ", netlist, re.M) is not None


def check_drawn(folder, bench, corner, figures, rows):
    """A drawn run counts only with the extracted line in its netlist and every row of the line judged."""
    netlist = folder / "spec" / bench / corner / "cells.spice"
    if not netlist.exists():
        raise ValueError(f"no netlist in {netlist.parent}")
    if not extracted(netlist.read_text(errors="replace"), DRAWN_CELL):
        raise ValueError(f"{DRAWN_CELL} was not simulated from its extraction ({netlist})")
    expected = LOOP_ROWS if bench == LOOP_BENCH else DRAWN_ROWS
    judged = [row for row, _, _ in rows]
    lost = [row for row in expected if row not in judged] + [name for name in expected.values() if name not in figures]
    if lost:
        raise ValueError(f"the run judged or printed no {', '.join(lost)}")


def collect(bench, corner, drawn=False):
    """Figures and rows of one saved run, or why it did not run."""
    folder = OUT / stem(bench, corner, drawn)
    printed = OUT / f"{stem(bench, corner, drawn)}.txt"
    if not printed.exists():
        return {"error": "not run"}
    try:
        text = printed.read_text()
        said = summary(text, bench, corner)
        logs = [folder / "spec" / bench / corner / name for name in ("run.log", "command.log")]
        log = next((path for path in logs if path.exists()), None)
        if not ran(said):
            hint = log_hint(log.read_text(errors="replace")) if log else ""
            return {"error": said + (f" (log: {hint})" if hint and hint not in said else "")}
        if log is None:
            raise ValueError(f"no log in {folder / 'spec' / bench / corner}")
        figures = parse_figures(log.read_text(errors="replace"))
        rows = parse_rows(text)
        if drawn:
            check_drawn(folder, bench, corner, figures, rows)
    except (ValueError, OSError) as error:
        return {"error": str(error)}
    return {"figures": figures, "rows": rows}


def summary_lines(results, all_met):
    """The page's summary: runs that did not complete and rows missed, each under its label."""
    broken = [(label, result["error"]) for label, result in results.items() if "error" in result]
    misses = [(label, f"{row} {what}") for label, result in results.items() if "rows" in result
              for row, status, what in result["rows"] if missed(status)]
    lines = ["", "Summary", "-------", "", f"Of {len(results)} runs, {len(results) - len(broken)} completed."]
    if not broken and not misses:
        lines += [all_met]
    if broken:
        lines += ["", "Runs that did not complete:", ""] + [f"- {label}: {error}" for label, error in broken]
    if misses:
        lines += ["", "Rows missed:", ""] + [f"- {label}: {text}" for label, text in misses]
    return lines


def describe(result):
    if "error" in result:
        return "did not run", result["error"]
    failed = [f"{row} {status}: {what}" for row, status, what in result["rows"] if missed(status)]
    judged = "; ".join(failed) if failed else ("met" if result["rows"] else "no row")
    shown = [f"{name} = " + ("none" if math.isnan(value) else f"{value:.4g}") for name, value in result["figures"].items()]
    return judged, ", ".join(shown)


def report(results):
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench runs once, on the schematic, at the crossings of the specification's",
        "process, supply and temperature ranges that the typical, slow and fast corners leave out.",
        "This page is generated by ``make crossings`` (benches/crossings.py), which runs",
        "``signoff sim signoff/crossings/dll.toml BENCH --corner CROSSING --schematic`` for every bench",
        "and crossing, so it is not edited by hand. It is not part of CI. ``benches/crossings.py --report``",
        "writes it again from the saved runs in build/crossings/ without running them.",
        "The line bench on the drawn line, at two of these crossings, has a page of its own",
        "(``doc/crossings_drawn.rst``).",
        "",
        "Every row that the sign-off configuration holds on a bench's figures is judged at each crossing,",
        "the rows set at the slow corner alone included, because ``--corner`` takes the place of a row's",
        "own corners.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Transistors",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Passives",
    ]
    for corner, (process, vdd, temp, passives) in CROSSINGS.items():
        lines += [f"   * - ``{corner}``", f"     - {process}", f"     - {vdd}", f"     - {temp}", f"     - {passives}"]

    lines += summary_lines({f"{bench} at ``{corner}``": result for (bench, corner), result in results.items()},
                           "Every row judged at a crossing was met.")

    lines += [
        "",
        "Results",
        "-------",
        "",
        "Figures are the last value of every ``name = number`` line that the bench printed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Rows",
        "     - Figures",
    ]
    for (bench, corner), result in results.items():
        judged, shown = describe(result)
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {judged}", f"     - {shown}"]
    return "\n".join(lines) + "\n"


def report_drawn(results):
    lines = [
        "The drawn line",
        "==============",
        "",
        "The line bench (``benches/blocks.py line``) runs here on the drawn delay line, at two of the",
        "crossings listed in ``doc/crossings.rst``. The line (vcdl) is simulated from the extraction of",
        "build/layout/vcdl.gds, while the bench's other blocks stay on their schematics, so signoff",
        "still writes \"on the schematic\" after each row's status.",
        "",
        "This page is generated by ``make crossings-drawn`` (``benches/crossings.py --drawn``), which runs",
        "``signoff sim signoff/crossings/dll.toml line --corner CROSSING --out build/crossings/line.CROSSING.drawn``",
        "for each crossing, one at a time and without ``--schematic``, so it is not edited by hand. It is not",
        "part of CI. ``benches/crossings.py --drawn --report`` writes it again from the saved runs without",
        "running them.",
        "",
        "Each row is judged at both crossings, line_margin included, because ``--corner`` takes the place",
        "of a row's own corners. A run counts as completed only when its netlist holds the extracted line",
        "and it judged " + ", ".join(DRAWN_ROWS) + ".",
    ]

    lines += summary_lines({f"``{corner}``": result for corner, result in results.items()},
                           "Every row judged on the drawn line was met.")

    lines += [
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - fmax (MHz)",
        "     - fmin (MHz)",
        "     - Overlap (%)",
        "     - Margin (%)",
        "     - Rows",
    ]
    for corner, result in results.items():
        judged, _ = describe(result)
        figures = result.get("figures", {})
        shown = ["none" if math.isnan(figures.get(name, math.nan)) else f"{figures[name]:.4g}" for name in DRAWN_ROWS.values()]
        lines += [f"   * - ``{corner}``"] + [f"     - {value}" for value in shown] + [f"     - {judged}"]

    lines += [
        "",
        "Every figure that the bench printed, the last value of each:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Figures",
    ]
    for corner, result in results.items():
        lines += [f"   * - ``{corner}``", "     - " + ("none" if "error" in result else describe(result)[1])]
    return "\n".join(lines) + "\n"


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ValueError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def run_loop(corner):
    """The loop bench at one crossing, with the commit it ran on kept beside its printout."""
    (OUT / f"{stem(LOOP_BENCH, corner, True)}.commit").write_text(commit() + "\n")
    return run(LOOP_BENCH, corner, drawn=True)


def collect_loop(corner):
    """A loop run as collect gives it, with the figures of its log kept where it failed, since one
    of its two runs may have completed."""
    result = collect(LOOP_BENCH, corner, drawn=True)
    log = OUT / stem(LOOP_BENCH, corner, True) / "spec" / LOOP_BENCH / corner / "command.log"
    if "error" in result and log.exists():
        try:
            result["figures"] = parse_figures(log.read_text(errors="replace"))
        except ValueError:
            pass
    made = OUT / f"{stem(LOOP_BENCH, corner, True)}.commit"
    result["commit"] = made.read_text().strip() if made.exists() else "unknown"
    return result


def report_loop(results):
    from loop import AFTER_PWCL, LOGIC_LIMIT, figure_name

    lines = [
        "The loop at two crossings",
        "=========================",
        "",
        "The loop bench (``benches/loop.py``) runs here at two of the crossings listed in",
        "``doc/crossings.rst``, both of its runs (600 MHz with a 30% reference and 300 MHz with a 60% one),",
        "with the line simulated from the extraction of build/layout/vcdl.gds and every other block on its",
        "schematic. Each run hands off, opens the output, goes on with the logic's outputs held and ends",
        "with ten fine cycles, and the duty at rest is read from what the duty pump still integrates there,",
        "as in the loop bench at the three corners.",
        "",
        f"The run with the logic stops {AFTER_PWCL} cycles after pwcl_en rises, and at cycle {LOGIC_LIMIT} at the",
        "latest. A first acquisition that fails is retried by the logic from a new preset, and the run then",
        "goes on through the retry, which the Retries and pwcl_en cycle columns show. The model is compared",
        "at 600 MHz only.",
        "",
        "This page is generated by ``make crossings-loop`` (``benches/crossings.py --loop``), which runs",
        "``signoff sim signoff/crossings/dll.toml loop --corner CROSSING --out build/crossings/loop.CROSSING.drawn``",
        "for each crossing, one at a time, so it is not edited by hand. It is not part of CI.",
        "``benches/crossings.py --loop --report`` writes it again from the saved runs without running them.",
        "A run counts as completed only when its netlist holds the extracted line and it judged",
        ", ".join(LOOP_ROWS) + ".",
    ]
    lines += summary_lines({f"``{corner}``": result for corner, result in results.items()},
                           "Every row judged at both crossings was met.")
    lines += ["", "Results", "-------", "",
              "Each run's commit is the tree it ran on (``git describe --dirty``).", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Crossing", "     - Run", "     - Commit"]
    lines += [f"     - {heading}" for heading, _ in LOOP_COLUMNS]
    for corner, result in results.items():
        figures = result.get("figures", {})
        for run, suffix in LOOP_RUNS.items():
            shown = []
            for _, name in LOOP_COLUMNS:
                value = figures.get(figure_name(name, suffix), math.nan)
                shown.append("none" if math.isnan(value) else f"{value:.4g}")
            lines += [f"   * - ``{corner}``", f"     - {run}", f"     - {result['commit']}"]
            lines += [f"     - {value}" for value in shown]

    return "\n".join(lines + rows_and_figures(results, "Crossing")) + "\n"


def rows_and_figures(results, heading):
    """Two tables of a page: the rows judged in each run, and every figure that it printed."""
    lines = ["", f"Rows judged at each {heading.lower()}:", "", ".. list-table::", "   :header-rows: 1", "",
             f"   * - {heading}", "     - Rows"]
    for corner, result in results.items():
        lines += [f"   * - ``{corner}``", f"     - {describe(result)[0]}"]
    lines += ["", "Every figure that the bench printed, the last value of each:", "",
              ".. list-table::", "   :header-rows: 1", "", f"   * - {heading}", "     - Figures"]
    for corner, result in results.items():
        lines += [f"   * - ``{corner}``", "     - " + ("none" if "error" in result else describe(result)[1])]
    return lines


def loop_main(arguments):
    """make crossings-loop: the loop bench at each of LOOP_CROSSINGS, then its page."""
    wrong = [word for word in arguments if word != "--report"]
    if wrong:
        sys.exit(f"crossings: --loop takes only --report, not {', '.join(wrong)}")
    # one run at a time, because the loop bench already runs two decks at once
    if "--report" not in arguments:
        OUT.mkdir(parents=True, exist_ok=True)
        for corner in LOOP_CROSSINGS:
            judged, shown = describe(run_loop(corner))
            print(f"{LOOP_BENCH} {corner}: {judged}: {shown}", flush=True)
    results = {corner: collect_loop(corner) for corner in LOOP_CROSSINGS}
    LOOP_DOC.write_text(report_loop(results))
    broken = [corner for corner, result in results.items() if "error" in result]
    print(f"crossings, loop: {len(results) - len(broken)} runs, {len(broken)} failed to run or not run")
    return 1 if broken else 0


def choose(arguments):
    """The schematic benches to run, whether to run the drawn line, and the pages to write."""
    options = [word for word in arguments if word.startswith("--")]
    benches = [word for word in arguments if not word.startswith("--")]
    wrong = [word for word in options if word not in ("--report", "--drawn")]
    if wrong:
        raise ValueError(f"no such option: {', '.join(wrong)}")
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        raise ValueError(f"no such bench: {', '.join(unknown)}")

    reporting = "--report" in options
    if "--drawn" in options:
        if benches:
            raise ValueError("--drawn runs the line bench alone and takes no bench name")
        return [], not reporting, ["drawn"]
    if reporting:
        return [], False, ["schematic", "drawn"]
    return benches or BENCHES, False, ["schematic"]


def main(arguments):
    if "--loop" in arguments:
        return loop_main([word for word in arguments if word != "--loop"])
    try:
        benches, drawn, pages = choose(arguments)
    except ValueError as error:
        sys.exit(f"crossings: {error}")

    if benches:
        OUT.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {key: pool.submit(run, *key) for key in order(benches)}
            for (bench, corner), future in futures.items():
                judged, shown = describe(future.result())
                print(f"{bench} {corner}: {judged}: {shown}", flush=True)

    # one drawn run at a time, because the line bench already runs two decks at once
    if drawn:
        OUT.mkdir(parents=True, exist_ok=True)
        for corner in DRAWN_CROSSINGS:
            judged, shown = describe(run(DRAWN_BENCH, corner, drawn=True))
            print(f"{DRAWN_BENCH} {corner} drawn: {judged}: {shown}", flush=True)

    failed = []
    if "schematic" in pages:
        results = {key: collect(*key) for key in order(BENCHES)}
        DOC.write_text(report(results))
        broken = [key for key, result in results.items() if "error" in result]
        print(f"crossings: {len(results) - len(broken)} runs, {len(broken)} failed to run or not run")
        failed += broken
    if "drawn" in pages:
        results = {corner: collect(DRAWN_BENCH, corner, drawn=True) for corner in DRAWN_CROSSINGS}
        DRAWN_DOC.write_text(report_drawn(results))
        broken = [corner for corner, result in results.items() if "error" in result]
        print(f"crossings, drawn line: {len(results) - len(broken)} runs, {len(broken)} failed to run or not run")
        failed += broken
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
