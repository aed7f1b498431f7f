import math

import pytest

import crossings
from crossings import CROSSINGS, log_hint, missed, order, parse_figures, parse_rows, ran, summary

PRINTED = """rx slow_cold: delay_ps=115.18, dcd30_ps=-0.179
pfd slow_cold: up_ps=131.08, reset_ps=99 and 3 more
row detector_reset, missed on the schematic: 150.3 ps (at least 80, at most 150) at slow_cold
row lock_hold, met on the schematic: 1 (at least 1) at slow_cold
Not a sign-off. Schematic of rx, div8; runs in build/crossings/rx.slow_cold/spec
"""

FAULT = """rx fast_hot_low: ngspice: Error: Transient op failed, timestep too small; see run.log
Not a sign-off. Schematic of rx, div8; runs in build/crossings/rx.fast_hot_low/spec
"""

LOG = """Circuit: * pfd leaf bench
up_lock             =  1.310826e-10 targ=  9.706663e-09 trig=  9.575580e-09
reset_ps            =  1.07955e+02
Total analysis time (seconds) = 385.357
Stack = 0 bytes.
dn_lead             =  failed
reset_ps            =  9.9e+01
"""

def test_summary_of_each_bench():
    assert summary(PRINTED, "rx", "slow_cold") == "delay_ps=115.18, dcd30_ps=-0.179"
    assert summary(PRINTED, "pfd", "slow_cold") == "up_ps=131.08, reset_ps=99 and 3 more"


def test_missing_summary_fails():
    with pytest.raises(ValueError):
        summary(PRINTED, "rx", "fast_hot_low")
    with pytest.raises(ValueError):
        summary("", "rx", "slow_cold")


def test_figures_and_faults_told_apart():
    assert ran(summary(PRINTED, "rx", "slow_cold"))
    assert ran(summary(PRINTED, "pfd", "slow_cold"))
    assert ran("lo=1.5..2.5(sigma 0.3), flag=none")
    assert not ran(summary(FAULT, "rx", "fast_hot_low"))
    assert not ran("no line 'name = number' was printed")


def test_figures_from_log_keep_last_value():
    figures = parse_figures(LOG)
    assert figures["up_lock"] == pytest.approx(1.310826e-10)
    assert figures["reset_ps"] == 99.0
    assert math.isnan(figures["dn_lead"])
    assert "stack" not in figures and "total" not in figures


def test_failed_measure_stays_failed():
    assert math.isnan(parse_figures("x = failed\nx = 2\n")["x"])
    assert parse_figures("x = 2\nx = 3\n")["x"] == 3.0


def test_log_without_figures_fails():
    with pytest.raises(ValueError):
        parse_figures("Error: Transient op failed\nreset_ps = fast\n")


def test_rows_keep_name_and_status():
    rows = parse_rows(PRINTED)
    assert [(row, status) for row, status, _ in rows] == [("detector_reset", "missed on the schematic"),
                                                           ("lock_hold", "met on the schematic")]
    assert rows[0][2].startswith("150.3 ps")


def test_only_met_and_measured_rows_pass():
    assert missed("missed on the schematic") and missed("not measured")
    assert not missed("met on the schematic") and not missed("measured")


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        parse_rows("row detector_reset missed\n")


def test_long_benches_go_last_in_either_order():
    for benches in (["htd", "rx", "tcell", "pfd"], ["tcell", "pfd", "htd", "rx"]):
        ranked = [bench for bench, _ in order(benches)]
        assert set(ranked[-2 * len(CROSSINGS):]) == {"htd", "tcell"}
        assert len(ranked) == 4 * len(CROSSINGS)


def test_every_crossing_is_run_once():
    assert order(["rx"]) == [("rx", corner) for corner in CROSSINGS]


def saved(tmp_path, printed, log=None):
    folder = tmp_path / "pfd.slow_cold" / "spec"
    (folder / "pfd" / "slow_cold").mkdir(parents=True)
    (tmp_path / "pfd.slow_cold.txt").write_text(printed)
    if log is not None:
        (folder / "pfd" / "slow_cold" / "run.log").write_text(log)


def test_saved_run_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved(tmp_path, PRINTED, LOG)
    result = crossings.collect("pfd", "slow_cold")
    assert result["figures"]["reset_ps"] == 99.0
    assert result["rows"][0][:2] == ("detector_reset", "missed on the schematic")


def test_saved_fault_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved(tmp_path, FAULT.replace("rx fast_hot_low", "pfd slow_cold"), LOG)
    assert crossings.collect("pfd", "slow_cold")["error"].startswith("ngspice: Error")


def test_run_without_log_or_printout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    assert crossings.collect("pfd", "slow_cold") == {"error": "not run"}
    saved(tmp_path, PRINTED)
    assert "no log" in crossings.collect("pfd", "slow_cold")["error"]


def test_report_lists_faults_and_misses():
    results = {
        ("pfd", "slow_cold"): {"figures": {"reset_ps": 150.3, "gain": math.nan},
                               "rows": [("detector_reset", "missed on the schematic", "150.3 ps at slow_cold")]},
        ("rx", "slow_cold"): {"error": "ngspice: Error: Transient op failed"},
        ("div8", "slow_cold"): {"figures": {"ratio_600": 8.0}, "rows": []},
    }
    page = crossings.report(results)
    assert "Of 3 runs, 2 completed." in page
    assert "- rx at ``slow_cold``: ngspice: Error: Transient op failed" in page
    assert "- pfd at ``slow_cold``: detector_reset 150.3 ps at slow_cold" in page
    assert "reset_ps = 150.3, gain = none" in page
    assert "was met" not in page
    assert "make crossings" in page and "--schematic" in page


def test_report_of_clean_runs():
    page = crossings.report({("div8", "slow_cold"): {"figures": {"ratio_600": 8.0}, "rows": []}})
    assert "Every row judged at a crossing was met." in page
    assert "Rows missed" not in page and "did not complete" not in page


def test_hint_names_the_failed_deck():
    log = ("band_600 = 0\nhtd bench: ngspice failed on paths_600.sp:\nvdd#branch nan\n"
           "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"xb0.net1\"\n")
    assert log_hint(log) == ("htd bench: ngspice failed on paths_600.sp: doAnalyses: TRAN:  Timestep too small; "
                             "initial timepoint: trouble with node \"xb0.net1\"")
    assert log_hint("htd bench: no trimmed cell rise edge after 3.38e-09 s\n") == ""


def test_saved_fault_carries_the_hint(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved(tmp_path, "pfd slow_cold: the command exited with 1: Error: no such vector v(rxo)\n",
          "pfd bench failed: ngspice failed on paths.sp:\n")
    assert crossings.collect("pfd", "slow_cold")["error"].endswith("(log: pfd bench failed: ngspice failed on paths.sp:)")


# the line bench on the drawn line

DRAWN_PRINTED = """line slow_cold: fmax_mhz=655.2, fmin_mhz=251.7, overlap_pct=18.3, fmax_margin_pct=9.2 and 14 more
row band_fmax, met on the schematic: 655.2 MHz (at least 600) at slow_cold
row band_fmin, met on the schematic: 251.7 MHz (at most 300) at slow_cold
row band_overlap, met on the schematic: 18.3 % (at least 10) at slow_cold
row line_margin, missed on the schematic: 9.2 % (at least 10) at slow_cold
Not a sign-off. Schematic of rx, start_ctl, cp, dstage, pgen and 3 more; runs in build/crossings/line.slow_cold.drawn/spec
"""

DRAWN_LOG = """fmax_mhz = 655.2
fmin_mhz = 251.7
overlap_pct = 18.3
fmax_margin_pct = 9.2
measure_s = 301.4
"""

EXTRACTED = "* The cells of bench line\n* vcdl, extracted by Magic\n.subckt vcdl in t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss\n"
SCHEMATIC = "* The cells of bench line\n* vcdl\n.subckt vcdl in t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss\n"


def saved_drawn(tmp_path, printed=DRAWN_PRINTED, log=DRAWN_LOG, netlist=EXTRACTED, corner="slow_cold"):
    folder = tmp_path / f"line.{corner}.drawn" / "spec" / "line" / corner
    folder.mkdir(parents=True)
    (tmp_path / f"line.{corner}.drawn.txt").write_text(printed)
    (folder / "command.log").write_text(log)
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)


def test_drawn_run_has_its_own_folder():
    assert crossings.stem("line", "slow_cold", drawn=True) == "line.slow_cold.drawn"
    assert crossings.stem("line", "slow_cold") == "line.slow_cold"


def test_drawn_command_simulates_the_extraction():
    drawn = crossings.command("line", "fast_hot_low", drawn=True)
    assert "--schematic" not in drawn
    assert drawn[-2:] == ["--out", str(crossings.OUT / "line.fast_hot_low.drawn")]
    assert "--schematic" in crossings.command("rx", "slow_cold")


def test_loop_command_asks_for_both_runs():
    loop = crossings.command("loop", "slow_cold", drawn=True)
    assert loop[loop.index("-D") + 1] == "loop_runs=600 300"
    assert "-D" not in crossings.command("line", "slow_cold", drawn=True)


def test_extracted_line_is_recognised():
    assert crossings.extracted(EXTRACTED, "vcdl")
    assert crossings.extracted("* vcdl, extracted by the project\n", "vcdl")
    assert not crossings.extracted(SCHEMATIC, "vcdl")
    assert not crossings.extracted("** vcdl, extracted by Magic\n", "vcdl")
    assert not crossings.extracted(EXTRACTED, "dstage")


def test_saved_drawn_run_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved_drawn(tmp_path)
    result = crossings.collect("line", "slow_cold", drawn=True)
    assert result["figures"]["fmax_mhz"] == 655.2
    assert [row for row, _, _ in result["rows"]] == list(crossings.DRAWN_ROWS)


def test_drawn_run_on_the_schematic_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved_drawn(tmp_path, netlist=SCHEMATIC)
    assert "not simulated from its extraction" in crossings.collect("line", "slow_cold", drawn=True)["error"]


def test_drawn_run_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved_drawn(tmp_path, netlist=None)
    assert crossings.collect("line", "slow_cold", drawn=True)["error"].startswith("no netlist")


def test_drawn_run_without_every_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved_drawn(tmp_path, printed=DRAWN_PRINTED.replace("row band_fmin", "band_fmin"),
                log=DRAWN_LOG.replace("overlap_pct = 18.3", "overlap_pct = nan"))
    error = crossings.collect("line", "slow_cold", drawn=True)["error"]
    assert "band_fmin" in error and "overlap_pct" in error


def test_drawn_and_schematic_runs_stay_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved_drawn(tmp_path)
    assert crossings.collect("line", "slow_cold") == {"error": "not run"}
    assert crossings.collect("line", "fast_hot_low", drawn=True) == {"error": "not run"}


def test_command_line_choices():
    assert crossings.choose([]) == (crossings.BENCHES, False, ["schematic"])
    assert crossings.choose(["rx", "pfd"]) == (["rx", "pfd"], False, ["schematic"])
    assert crossings.choose(["--report"]) == ([], False, ["schematic", "drawn"])
    assert crossings.choose(["--drawn"]) == ([], True, ["drawn"])
    assert crossings.choose(["--drawn", "--report"]) == ([], False, ["drawn"])


@pytest.mark.parametrize("arguments", [["--drawn", "rx"], ["--draw"], ["line"], ["--report", "nobench"]])
def test_wrong_command_line_fails(arguments):
    with pytest.raises(ValueError):
        crossings.choose(arguments)


def test_drawn_page_of_a_finished_and_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    saved_drawn(tmp_path)
    results = {corner: crossings.collect("line", corner, drawn=True) for corner in crossings.DRAWN_CROSSINGS}
    page = crossings.report_drawn(results)
    assert "Of 2 runs, 1 completed." in page
    assert "- ``fast_hot_low``: not run" in page
    assert "- ``slow_cold``: line_margin 9.2 % (at least 10) at slow_cold" in page
    assert "     - 655.2\n     - 251.7\n     - 18.3\n     - 9.2\n" in page
    assert "was met" not in page
    assert "make crossings-drawn" in page and "--schematic" in page


def test_drawn_page_of_met_runs():
    met = {"figures": {name: 1.0 for name in crossings.DRAWN_ROWS.values()},
           "rows": [(row, "met on the schematic", "") for row in crossings.DRAWN_ROWS]}
    page = crossings.report_drawn({corner: met for corner in crossings.DRAWN_CROSSINGS})
    assert "Every row judged on the drawn line was met." in page
    assert "did not" not in page and "Rows missed" not in page


def test_drawn_report_leaves_the_schematic_page(tmp_path, monkeypatch):
    schematic_page = tmp_path / "crossings.rst"
    schematic_page.write_text("committed\n")
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings, "DOC", schematic_page)
    monkeypatch.setattr(crossings, "DRAWN_DOC", tmp_path / "crossings_drawn.rst")
    saved_drawn(tmp_path)
    assert crossings.main(["--drawn", "--report"]) == 1
    assert schematic_page.read_text() == "committed\n"
    assert "Of 2 runs, 1 completed." in (tmp_path / "crossings_drawn.rst").read_text()
