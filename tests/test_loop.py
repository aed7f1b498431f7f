import re
import sys
from pathlib import Path

import numpy as np
import pytest

import loop

PS = 1e-12


def pwl_points(line):
    values = [float(number) for number in re.search(r"pwl\((.*)\)", line)[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_edges_at_600_mhz():
    edges = loop.reference_edges(5)
    assert edges[0] == pytest.approx(loop.FIRST_EDGE)
    assert np.diff(edges) == pytest.approx(np.full(5, 1 / 600e6))


def test_reference_source_from_the_start_is_low():
    times, levels = pwl_points(loop.reference_source(loop.reference_edges(4), 1.2))
    assert times[0] == 0 and levels[0] == 0
    assert np.all(np.diff(times) > 0)
    # 30% of T high at the 50% level
    rise = times[1] + loop.EDGE / 2
    fall = times[3] + loop.EDGE / 2
    assert fall - rise == pytest.approx(0.3 * loop.PERIOD, abs=0.01 * PS)


def test_reference_source_continues_high_after_the_stop():
    edges = loop.reference_edges(20)
    start = edges[12] + loop.STOP_PHASE * loop.PERIOD
    times, levels = pwl_points(loop.reference_source(edges[edges > start - loop.PERIOD], 1.2, start))
    assert times[0] == 0 and levels[0] == pytest.approx(1.2)
    assert np.all(np.diff(times) > 0)
    # high until 30% of T after the edge, then the next rise a period after the edge
    assert times[1] == pytest.approx((0.3 - loop.STOP_PHASE) * loop.PERIOD, abs=0.01 * PS)
    assert levels[2] == 0
    rises = times[1:][(levels[1:] == 0)][1::2]
    assert rises[0] == pytest.approx((1 - loop.STOP_PHASE) * loop.PERIOD, abs=0.01 * PS)


LOG = """Here are the vectors currently active:
    clk_out             : voltage, real, 955 long
    n.xdll.xm1.nsg13_lv_nmos#gp : voltage, real, 955 long
    time                : time, real, 955 long [default scale]
    vdd#branch          : current, real, 955 long
    xdll.xlock.xflag.net12: voltage, real, 62 long
""" + "".join(f"    xdll.n{index}             : voltage, real, 955 long\n" for index in range(60))


def test_node_names_leave_out_internal_nodes():
    names = loop.node_names(LOG)
    assert names[0] == "clk_out" and len(names) == 62
    assert "xdll.xlock.xflag.net12" in names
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


def fake_env(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n.subckt sg13g2_buf_4 a x vdd vss\n.ends\n"
                                          ".subckt sg13g2_buf_2 a x vdd vss\n.ends\n.subckt sg13g2_buf_1 a x vdd vss\n.ends\n")
    return {"header": "header.spice", "netlist": str(tmp_path / "cells.spice")}


def test_main_deck_lists_then_echoes(tmp_path):
    listing = loop.main_deck(fake_env(tmp_path), 1.2, "logic.vvp", 0.66, 0.61, None)
    assert "\ndisplay\n" in listing and "tran 33p 6.600000e-11" in listing
    assert ".ic v(vctrl)=0.66000 v(vc1)=0.61000" in listing and " uic" not in listing
    deck = loop.main_deck(fake_env(tmp_path), 1.2, "logic.vvp", 0.66, 0.61, "main.txt", ["xdll.n1", "vctrl"])
    assert f"tran 33p {loop.main_stop():.6e}" in deck
    assert "let final = v(xdll.n1)[last]\necho state xdll.n1 $&final" in deck
    assert 'sim_args=["logic.vvp"]' in deck


def test_fine_deck_starts_from_the_run_state(tmp_path):
    states = {"vctrl": 0.6, "vc1": 0.7, "xdll.xline.n3": 0.1, "xdll.p4": 0.01, "pre_s": 0.02, "sel_s": 1.19,
              "b0_s": 1.2, "b1_s": 0.0, "b2_s": 0.0, "cpen_s": 1.2, "oe_s": 1.2, "pe_s": 1.2, "clr_s": 0.01}
    deck = loop.fine_deck(fake_env(tmp_path), 1.2, states, "fine.txt")
    assert "+ v(vctrl)=0.6\n" in deck and "+ v(vc1)=0.7\n" in deck and "+ v(xdll.xline.n3)=0.1\n" in deck
    # the logic's outputs are held at their levels, not set as initial conditions
    assert "vpre_s pre_s 0 0\n" in deck and "vsel_s sel_s 0 1.2\n" in deck and "vclr_s clr_s 0 0\n" in deck
    assert "v(sel_s)" not in deck
    times, levels = pwl_points(next(line for line in deck.splitlines() if line.startswith("vref")))
    assert levels[0] == pytest.approx(1.2)
    assert f"tran 8p {loop.FINE_CYCLES * loop.PERIOD:.6e}" in deck and " uic" not in deck


def lock_params():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_model import params
    return params()


def test_corner_plan_starts_early_by_the_preset_error():
    params = lock_params()
    band, lock, start, vc1 = loop.corner_plan(params)
    # the line is faster at a higher vctrl, so an early start sits above the lock point
    assert start > lock
    fast = params.feedback_delay(band, start, params.vmid) - loop.PERIOD
    assert fast == pytest.approx(-loop.PRESET_ERROR, abs=0.5 * PS)
    assert params.trim(vc1) == pytest.approx(params.duty_point, abs=0.5 * PS)


def test_model_decay_follows_its_first_error():
    params = lock_params()
    band, _, _, _ = loop.corner_plan(params)
    early = loop.model_decay(params, band, -80 * PS, 20)
    late = loop.model_decay(params, band, 60 * PS, 20)
    assert early[0] == pytest.approx(-80 * PS, abs=1 * PS) and late[0] == pytest.approx(60 * PS, abs=1 * PS)
    assert abs(early[-1]) < 40 * PS and abs(late[-1]) < 30 * PS
    assert np.all(early[:10] < 0) and np.all(late[:10] > 0)


def edge_wave(errors, vctrl, handoff=None):
    """Reference and feedback pulses at the detector with the given fb - ref a cycle."""
    edges = 1e-9 + np.arange(len(errors)) * loop.PERIOD
    time = np.arange(0, edges[-1] + 2 * loop.PERIOD, 0.25 * PS)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for edge, error in zip(edges, errors):
        ref[(time >= edge) & (time < edge + 0.5 * loop.PERIOD)] = 1.2
        fb[(time >= edge + error) & (time < edge + error + 0.5 * loop.PERIOD)] = 1.2
    sel = np.where(time > handoff, 1.2, 0.0) if handoff else np.zeros_like(time)
    return {"time": time, "v(xdll.ref_g)": ref, "v(xdll.fb_g)": fb, "v(xdll.fbm)": fb, "v(clk_out)": fb,
            "v(vctrl)": np.interp(time, [0, time[-1]], vctrl), "v(lock_miss)": np.zeros_like(time),
            "v(sel_corr)": sel, "v(out_en)": sel, "v(preset)": np.zeros_like(time)}


def test_run_figures_correction_sign_and_offset():
    errors = -100 * PS * 0.85 ** np.arange(60) - 10 * PS
    handoff = 1e-9 + 45.5 * loop.PERIOD
    wave = edge_wave(errors, [0.7, 0.65], handoff)
    figures, decay = loop.run_figures(wave, 1.2, loop.sequence(wave, 1.2))
    assert figures["correction_right_sign"] == 1 and figures["lock_flagged"] == 1
    # the first START_EDGES comparisons carry the line's first pulse and are left out
    skip = loop.START_EDGES
    assert figures["preset_error_ps"] == pytest.approx(np.mean(errors[skip:skip + 2]) / PS, abs=0.5)
    assert figures["run_end_offset_ps"] == pytest.approx(-10, abs=0.5)
    assert figures["handoff_step_ps"] == pytest.approx(0, abs=1)
    # comparisons from START_EDGES up to the hand-off, after edge 45
    assert decay.size == 46 - skip and decay[0] == pytest.approx(errors[skip], abs=0.5 * PS)
    # the pump running the wrong way, or a late start, is no correction
    wrong = edge_wave(errors, [0.65, 0.7], handoff)
    assert loop.run_figures(wrong, 1.2, loop.sequence(wrong, 1.2))[0]["correction_right_sign"] == 0
    late = edge_wave(-errors, [0.7, 0.65], handoff)
    assert loop.run_figures(late, 1.2, loop.sequence(late, 1.2))[0]["correction_right_sign"] == 0


def test_run_figures_without_a_handoff_are_not_locked():
    errors = -100 * PS * 0.85 ** np.arange(40)
    wave = edge_wave(errors, [0.7, 0.65])
    figures, _ = loop.run_figures(wave, 1.2, loop.sequence(wave, 1.2))
    assert figures["lock_flagged"] == 0 and figures["handoff_cycle"] == -1


def test_fine_figures_phase_and_duty():
    errors = np.full(12, 12 * PS)
    wave = edge_wave(errors, [0.6, 0.6])
    wave["i(vdd)"] = np.full(wave["time"].size, -2e-3)
    wave["v(vc1)"] = np.full(wave["time"].size, 0.55)
    figures = loop.fine_figures(wave, 1.2, 10 * PS)
    assert figures["phase_offset_ps"] == pytest.approx(12, abs=0.5)
    assert figures["continuation_jump_ps"] == pytest.approx(2, abs=0.5)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.3)
    assert figures["power_mw"] == pytest.approx(2.4, rel=0.01)
    late = edge_wave(np.full(12, -20 * PS), [0.6, 0.6])
    late["i(vdd)"], late["v(vc1)"] = wave["i(vdd)"], wave["v(vc1)"]
    assert loop.fine_figures(late, 1.2, 10 * PS)["phase_err_ps"] == pytest.approx(20, abs=0.5)


def test_model_decay_agrees_with_itself_and_not_with_a_faster_loop():
    from measure import decay_agreement_pct
    params = lock_params()
    band, _, _, _ = loop.corner_plan(params)
    model = loop.model_decay(params, band, -200 * PS, 40)
    assert decay_agreement_pct(model - 15 * PS, model, -15 * PS)["error_pct"] < 1
    # a run whose error shrinks twice as fast a cycle
    faster = model[0] * (model / model[0]) ** 2
    assert decay_agreement_pct(faster, model, 0.0)["error_pct"] > 20


def test_handoff_step_carries_each_side_to_the_handoff():
    cycles = np.arange(60)
    errors = -100 * PS * 0.9 ** cycles + np.where(cycles >= 46, 20 * PS, 0.0)
    handoff = 1e-9 + 45.5 * loop.PERIOD
    wave = edge_wave(errors, [0.7, 0.65], handoff)
    figures, _ = loop.run_figures(wave, 1.2, loop.sequence(wave, 1.2))
    # a mean of each window would add the decay between them, about 13 ps here
    assert figures["handoff_step_ps"] == pytest.approx(20, abs=1.5)
    flat = edge_wave(-100 * PS * 0.9 ** cycles, [0.7, 0.65], handoff)
    assert loop.run_figures(flat, 1.2, loop.sequence(flat, 1.2))[0]["handoff_step_ps"] == pytest.approx(0, abs=1.5)


def test_decay_level_fitted_or_settled():
    # a decay over three time constants gives its own level, not the settled one
    decay = -70 * PS * 0.9 ** np.arange(37) - 27 * PS
    level, fitted = loop.decay_level(decay, -10 * PS, 5 * PS)
    assert fitted and level == pytest.approx(-27 * PS, abs=0.05 * PS)
    # under one time constant, the settled error less the hand-off step stands in
    slow = -70 * PS * 0.98 ** np.arange(37) - 27 * PS
    level, fitted = loop.decay_level(slow, -30 * PS, 4 * PS)
    assert not fitted and level == pytest.approx(-34 * PS)
    level, fitted = loop.decay_level(slow, -30 * PS, -4 * PS)
    assert level == pytest.approx(-26 * PS)
    # a garbled decay fails the bench
    with pytest.raises(loop.BenchError, match="non-finite"):
        loop.decay_level(np.array([-70, np.nan, -50, -40, -35]) * PS, -30 * PS, 0.0)
