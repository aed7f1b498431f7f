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
