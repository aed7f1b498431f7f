import pytest

from crossings import parse_figures, parse_rows

PRINTED = """signoff 1.6c
rx slow_cold: delay_ps=115.18, dcd30_ps=-0.179
pfd slow_cold: reset_ps=99
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pfd_reset | 80 to 150 | 77.5 | ps | slow_cold | 77.5 | 77.5 | fail |
| held | >= 1 | 1 | | slow_cold | 1 | 1 | pass |
"""


def test_figures_known_answer():
    assert parse_figures(PRINTED, "rx", "slow_cold") == {"delay_ps": 115.18, "dcd30_ps": -0.179}


def test_figures_of_another_bench_are_not_taken():
    assert parse_figures(PRINTED, "pfd", "slow_cold") == {"reset_ps": 99.0}


def test_missing_bench_fails():
    with pytest.raises(ValueError):
        parse_figures(PRINTED, "rx", "fast_hot_low")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        parse_figures("rx slow_cold: delay_ps=fast\n", "rx", "slow_cold")


def test_rows_keep_status_and_worst():
    assert parse_rows(TABLE) == [("pfd_reset", "77.5", "fail"), ("held", "1", "pass")]


def test_short_table_row_fails():
    with pytest.raises(ValueError):
        parse_rows(TABLE + "| broken | row |\n")
