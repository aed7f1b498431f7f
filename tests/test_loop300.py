import pytest

import loop300

PRINTED = """loop typ: blocks_minutes=2.1, locked_300=1, duty_err_300_pct=0.31 and 90 more
row duty, failed: no value at typ
row lock_300, met: 1 (at least 1) at typ
row duty_300, met: 0.31 % (at most 2) at typ
row phase_error_300, met: 9.8 ps (at most 50) at typ
row min_pulse_300, missed: 31.5 % (at least 40) at typ
Not a sign-off. Configured netlists; runs in build/loop300/typ/spec
"""

LOG = """blocks_minutes = 2.1
locked_300 = 1
duty_err_300_pct = 0.31
duty_300_pct = 49.69
phase_offset_300_ps = -9.8
"""


def saved(tmp_path, printed=PRINTED, log=LOG, corner="typ"):
    folder = tmp_path / corner / "spec" / "loop" / corner
    folder.mkdir(parents=True)
    (tmp_path / f"{corner}.txt").write_text(printed)
    (tmp_path / f"{corner}.commit").write_text("abc1234\n")
    if log is not None:
        (folder / "command.log").write_text(log)


def test_command_runs_the_300_mhz_run_alone():
    command = loop300.command("slow")
    assert command[command.index("-D") + 1] == "loop_runs=300"
    assert command[command.index("--corner") + 1] == "slow"
    assert command[-1] == str(loop300.OUT / "slow")


def test_saved_run_keeps_the_300_mhz_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(loop300, "OUT", tmp_path)
    saved(tmp_path)
    result = loop300.collect("typ")
    assert [row for row, _, _ in result["rows"]] == loop300.ROWS
    assert result["figures"]["duty_300_pct"] == pytest.approx(49.69)
    assert result["commit"] == "abc1234"


def test_page_shows_the_miss_and_the_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(loop300, "OUT", tmp_path)
    saved(tmp_path)
    page = loop300.report({"typ": loop300.collect("typ"), "slow": loop300.collect("slow")})
    assert "- ``typ``: min_pulse_300 31.5 % (at least 40) at typ" in page
    assert "- ``slow``: not run" in page
    assert "     - 49.69" in page and "     - -9.8" in page


def test_run_without_log_or_printout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop300, "OUT", tmp_path)
    assert loop300.collect("typ")["error"] == "not run"
    saved(tmp_path, log=None)
    assert "no log" in loop300.collect("typ")["error"]


def test_run_without_a_300_mhz_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop300, "OUT", tmp_path)
    saved(tmp_path, printed=PRINTED.replace("row phase_error_300, met: 9.8 ps (at most 50) at typ\n", ""))
    assert "phase_error_300" in loop300.collect("typ")["error"]


def test_garbled_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop300, "OUT", tmp_path)
    saved(tmp_path, printed=PRINTED.replace("row lock_300, met:", "row lock_300 met"))
    assert "cannot read" in loop300.collect("typ")["error"]
