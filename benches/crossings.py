#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges; writes doc/crossings.rst."""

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


def run(bench, corner):
    folder = OUT / f"{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
                           "--out", str(folder)], capture_output=True, text=True)

    # signoff empties the run folder first, so its printout is kept beside it
    (OUT / f"{bench}.{corner}.txt").write_text(done.stdout + done.stderr)
    return collect(bench, corner)


def collect(bench, corner):
    """Figures and rows of one saved run, or why it did not run."""
    folder = OUT / f"{bench}.{corner}"
    printed = OUT / f"{bench}.{corner}.txt"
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
    except (ValueError, OSError) as error:
        return {"error": str(error)}
    return {"figures": figures, "rows": rows}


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

    broken = [(key, result["error"]) for key, result in results.items() if "error" in result]
    misses = [(key, f"{row} {what}") for key, result in results.items() if "rows" in result
              for row, status, what in result["rows"] if missed(status)]
    lines += ["", "Summary", "-------", "",
              f"Of {len(results)} runs, {len(results) - len(broken)} completed."]
    if not broken and not misses:
        lines += ["Every row judged at a crossing was met."]
    if broken:
        lines += ["", "Runs that did not complete:", ""]
        lines += [f"- {bench} at ``{corner}``: {error}" for (bench, corner), error in broken]
    if misses:
        lines += ["", "Rows missed:", ""]
        lines += [f"- {bench} at ``{corner}``: {text}" for (bench, corner), text in misses]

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


def main(arguments):
    benches = [name for name in arguments if name != "--report"]
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        sys.exit(f"crossings: no such bench: {', '.join(unknown)}")

    # --report rewrites the page from the saved runs alone
    if "--report" not in arguments:
        OUT.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {key: pool.submit(run, *key) for key in order(benches or BENCHES)}
            for (bench, corner), future in futures.items():
                judged, shown = describe(future.result())
                print(f"{bench} {corner}: {judged}: {shown}", flush=True)

    results = {key: collect(*key) for key in order(BENCHES)}
    DOC.write_text(report(results))
    failed = [key for key, result in results.items() if "error" in result]
    print(f"crossings: {len(results) - len(failed)} runs, {len(failed)} failed to run or not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
