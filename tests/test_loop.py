import re
import sys
from pathlib import Path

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


def test_settling_names_leave_out_the_line_and_divider():
    names = loop.settling_names(["vctrl", "xdll.xline.n1", "xdll.xline.x3.sp", "xdll.xdiv.q1", "xdll.p4", "xdll.t4"])
    assert names == ["vctrl", "xdll.p4", "xdll.t4"]


def test_line_names_map_the_core_onto_the_line_run():
    mapped = loop.line_names(["vctrl", "xdll.xline.n1", "xdll.xline.x3.sp", "xdll.xdiv.q1"])
    assert mapped == {"xdll.xline.n1": "xline.n1", "xdll.xline.x3.sp": "xline.x3.sp",
                      "xdll.t4": "t4", "xdll.t8": "t8", "xdll.tc": "tc", "xdll.tr": "tr"}
    with pytest.raises(loop.BenchError):
        loop.line_names(["vctrl", "xdll.p4"])


def test_line_gate_tail_starts_at_zero():
    t = np.linspace(0, 30e-9, 3001)
    wave = {"time": t, "v(xdll.line_g)": np.where((t % loop.PERIOD) < 0.5e-9, 1.2, 0.0)}
    # the window opens 0.2 ns into a high phase and closes at stop
    stop = (10 + loop.LINE_RUN_CYCLES) * loop.PERIOD + 0.2e-9
    times, volts = loop.line_gate_tail(wave, stop)
    assert times[0] == 0 and times[-1] == pytest.approx(loop.LINE_RUN_CYCLES * loop.PERIOD, abs=11e-12)
    assert np.all(np.diff(times) > 0)
    assert volts[0] == pytest.approx(1.2) and volts[-1] == pytest.approx(1.2)
    with pytest.raises(loop.BenchError):
        loop.line_gate_tail({"time": t[:1500], "v(xdll.line_g)": wave["v(xdll.line_g)"][:1500]}, stop)


def fake_env(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n.subckt sg13g2_buf_4 a x vdd vss\n.ends\n"
                                          ".subckt sg13g2_buf_2 a x vdd vss\n.ends\n.subckt sg13g2_buf_1 a x vdd vss\n.ends\n")
    return {"header": "header.spice", "netlist": str(tmp_path / "cells.spice")}


def test_line_deck_echoes_under_the_core_names(tmp_path):
    tail = (np.array([0.0, 1e-9, 1.05e-9, 5e-9]), np.array([0.0, 0.0, 1.2, 1.2]))
    deck = loop.line_deck(fake_env(tmp_path), 1.2, 5, tail, 0.61, 0.52, {"xdll.xline.n1": "xline.n1", "xdll.t4": "t4"})
    assert "vin line_g 0 pwl(0.00000e+00 0.0000 1.00000e-09 0.0000 1.05000e-09 1.2000 5.00000e-09 1.2000)" in deck
    assert "vvctrl vctrl 0 0.61000\n" in deck and "vvc1 vc1 0 0.52000\n" in deck
    # band 5: b0 and b2 high
    assert "vb0 b0 0 1.2\n" in deck and "vb1 b1 0 0\n" in deck and "vb2 b2 0 1.2\n" in deck
    assert "let final = v(xline.n1)[last]\necho state xdll.xline.n1 $&final" in deck
    assert "let final = v(t4)[last]\necho state xdll.t4 $&final" in deck
    assert "tran 8p 5.000000e-09" in deck


def test_lock_deck_starts_from_the_settling_state(tmp_path):
    states = {"vctrl": 0.6, "xdll.xline.n3": 0.1, "xdll.p4": 0.01, "pre_s": 0.02, "sel_s": 1.19, "b0_s": 1.2,
              "b1_s": 0.0, "b2_s": 0.0, "cpen_s": 1.2, "oe_s": 1.2, "pe_s": 1.2}
    start = loop.reference_edges(loop.STEP_CYCLE + 40)[-1] + 0.6 * loop.PERIOD
    states["vc1"] = 0.7
    deck = loop.lock_deck(fake_env(tmp_path), 1.2, states, start, "locked.txt", 0.58, 0.81)
    assert "+ v(vctrl)=0.58\n" in deck and "+ v(vc1)=0.81\n" in deck
    assert "+ v(xdll.xline.n3)=0.1\n" in deck and "+ v(xdll.p4)=0.01\n" in deck
    # the logic's outputs are held at their levels, not set as initial conditions
    assert "vpre_s pre_s 0 0\n" in deck and "vsel_s sel_s 0 1.2\n" in deck
    assert "v(sel_s)" not in deck


def test_correction_sign():
    edges = 1e-9 + np.arange(12) * loop.PERIOD
    time = np.linspace(0, 13 * loop.PERIOD + 1e-9, 40001)

    def wave(errors, vctrl_end):
        ref = np.zeros_like(time)
        fb = np.zeros_like(time)
        for edge, error in zip(edges, errors):
            ref[(time >= edge) & (time < edge + 0.3 * loop.PERIOD)] = 1.2
            fb[(time >= edge + error) & (time < edge + error + 0.3 * loop.PERIOD)] = 1.2
        return {"time": time, "v(xdll.ref_g)": ref, "v(xdll.fb_g)": fb, "v(vctrl)": np.linspace(0.6, vctrl_end, time.size)}

    shrinking = 30 * PS * 0.8 ** np.arange(12)
    figures = loop.correction_figures(wave(shrinking, 0.62), 1.2)
    assert figures["correction_right_sign"] == 1
    assert figures["sign_error_first_ps"] == pytest.approx(30 * (0.8 ** 1 + 0.8 ** 2) / 2, abs=0.5)
    assert figures["sign_vctrl_move_mv"] == pytest.approx(20, abs=0.1)
    # the pump moving the wrong way, or an error that grows, is no correction
    assert loop.correction_figures(wave(shrinking, 0.58), 1.2)["correction_right_sign"] == 0
    assert loop.correction_figures(wave(shrinking[::-1], 0.62), 1.2)["correction_right_sign"] == 0
    # a run that loses its feedback is a failed correction, with the lost edges counted
    dead = loop.correction_figures(wave(shrinking, 0.62) | {"v(xdll.fb_g)": np.zeros_like(time)}, 1.2)
    assert dead["correction_right_sign"] == 0 and dead["sign_lost_edges"] == 11
    few = wave(shrinking, 0.62)
    few["v(xdll.ref_g)"] = np.where(time < 3 * loop.PERIOD, few["v(xdll.ref_g)"], 0.0)
    with pytest.raises(loop.BenchError):
        loop.correction_figures(few, 1.2)


def test_band_held():
    time = np.linspace(0, 10e-9, 101)
    wave = {"time": time, "v(b0)": np.full(101, 1.2), "v(b1)": np.zeros(101), "v(b2)": np.zeros(101)}
    assert loop.band_held(wave, 1.2, 1, 2e-9)
    assert not loop.band_held(wave, 1.2, 2, 2e-9)
    wave["v(b1)"] = np.where(time > 5e-9, 1.2, 0.0)
    assert not loop.band_held(wave, 1.2, 1, 2e-9)


def test_duty_settling_scales_with_the_duty_pump():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from model import analysis
    from test_model import params

    slow_pump = params(source=10e-6, sink=12e-6)
    fast_pump = params(source=20e-6, sink=24e-6)
    band = analysis.search_band(slow_pump, loop.PERIOD)
    slow_cycles = loop.duty_settling_cycles(slow_pump, band)
    fast_cycles = loop.duty_settling_cycles(fast_pump, band)
    assert 10 < slow_cycles < loop.DUTY_LIMIT
    assert slow_cycles == pytest.approx(2 * fast_cycles, rel=0.1)
