import re

import numpy as np
import pytest

import loop

PS = 1e-12


def test_reference_steps_onto_600_mhz():
    edges = loop.reference_edges(loop.STEP_CYCLE + 5)
    periods = np.diff(edges)
    assert periods[: loop.STEP_CYCLE] == pytest.approx(np.full(loop.STEP_CYCLE, 1.7e-9), abs=0.01 * PS)
    assert periods[loop.STEP_CYCLE:] == pytest.approx(np.full(5, 1 / 600e6), abs=0.01 * PS)
    step_edge = edges[loop.STEP_CYCLE]
    assert loop.period_at([step_edge - PS, step_edge + PS]) == pytest.approx([1.7e-9, 1 / 600e6])


def test_reference_source_shift_starts_low():
    edges = loop.reference_edges(loop.STEP_CYCLE + 10)
    start = edges[loop.STEP_CYCLE + 3] + 0.6 * loop.PERIOD
    line = loop.reference_source(edges, 1.2, shift=start)
    values = [float(number) for number in re.search(r"pwl\((.*)\)", line)[1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert times[0] == 0 and levels[0] == 0
    assert np.all(np.diff(times) > 0)
    # the first rise after the shift is 0.4 T later, and 30% of T high at the 50% level
    assert times[1] == pytest.approx(0.4 * loop.PERIOD, abs=0.01 * PS)
    assert times[3] + loop.EDGE / 2 - (times[1] + loop.EDGE / 2) == pytest.approx(0.3 * loop.PERIOD, abs=0.01 * PS)


LOG = """Here are the vectors currently active:
    clk_out             : voltage, real, 955 long
    n.xdll.xm1.nsg13_lv_nmos#gp : voltage, real, 955 long
    time                : time, real, 955 long [default scale]
    vdd#branch          : current, real, 955 long
""" + "".join(f"    xdll.n{index}             : voltage, real, 955 long\n" for index in range(60))


def test_node_names_leave_out_internal_nodes():
    names = loop.node_names(LOG)
    assert names[0] == "clk_out" and len(names) == 61
    assert not any("#" in name for name in names)


def test_node_names_too_few():
    with pytest.raises(loop.BenchError):
        loop.node_names("    clk_out             : voltage, real, 955 long\n")


def test_final_states():
    log = "state clk_out 1.2\nstate xdll.n0 -0.000508158\nnoise\n"
    assert loop.final_states(log, ["xdll.n0", "clk_out"]) == {"xdll.n0": pytest.approx(-0.000508158),
                                                               "clk_out": pytest.approx(1.2)}
    with pytest.raises(loop.BenchError, match="xdll.n1"):
        loop.final_states(log, ["clk_out", "xdll.n1"])
    with pytest.raises(ValueError):
        loop.final_states("state clk_out high\n", ["clk_out"])


def test_nearest_offsets_sign():
    ref = np.array([1e-9, 2e-9, 3e-9])
    assert loop.nearest_offsets(ref, ref + 5 * PS) == pytest.approx([5 * PS] * 3)
    assert loop.nearest_offsets(ref, ref - 7 * PS) == pytest.approx([-7 * PS] * 3)
