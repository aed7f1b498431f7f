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


RUN = loop.RUNS["600"]
SLOW = loop.RUNS["300"]


def test_reference_edges_at_both_frequencies():
    assert loop.reference_edges(RUN, 5)[0] == pytest.approx(loop.FIRST_EDGE)
    assert np.diff(loop.reference_edges(RUN, 5)) == pytest.approx(np.full(5, 1 / 600e6))
    assert np.diff(loop.reference_edges(SLOW, 5)) == pytest.approx(np.full(5, 1 / 300e6))


@pytest.mark.parametrize("run, duty", [(loop.RUNS["600"], 0.3), (loop.RUNS["300"], 0.6)])
def test_reference_source_from_the_start_is_low(run, duty):
    times, levels = pwl_points(loop.reference_source(run, loop.reference_edges(run, 4), 1.2))
    assert times[0] == 0 and levels[0] == 0
    assert np.all(np.diff(times) > 0)
    # the run's duty, high at the 50% level
    rise = times[1] + loop.EDGE / 2
    fall = times[3] + loop.EDGE / 2
    assert fall - rise == pytest.approx(duty * run.period, abs=0.01 * PS)


def test_reference_source_continues_high_after_the_stop():
    edges = loop.reference_edges(RUN, 20)
    start = edges[12] + loop.STOP_PHASE * RUN.period
    times, levels = pwl_points(loop.reference_source(RUN, edges[edges > start - RUN.period], 1.2, start))
    assert times[0] == 0 and levels[0] == pytest.approx(1.2)
    assert np.all(np.diff(times) > 0)
    # high until 30% of T after the edge, then the next rise a period after the edge
    assert times[1] == pytest.approx((0.3 - loop.STOP_PHASE) * RUN.period, abs=0.01 * PS)
    assert levels[2] == 0
    rises = times[1:][(levels[1:] == 0)][1::2]
    assert rises[0] == pytest.approx((1 - loop.STOP_PHASE) * RUN.period, abs=0.01 * PS)


def test_runs_stop_at_the_same_phase():
    for run in loop.RUNS.values():
        start = loop.logic_end(run, loop.reference_edges(run, 74)[-1] - 0.3e-9)
        for stop in (start, loop.held_end(run, start), loop.logic_limit(run)):
            phase = (stop - loop.FIRST_EDGE) / run.period % 1
            assert phase == pytest.approx(loop.STOP_PHASE, abs=1e-6)
    assert loop.held_end(SLOW, 1e-6) - 1e-6 == pytest.approx(SLOW.held_cycles / 300e6)


@pytest.mark.parametrize("run", loop.RUNS.values())
def test_logic_run_ends_after_pwcl_en(run):
    edges = loop.reference_edges(run, loop.LOGIC_LIMIT + 5)
    # pwcl_en between edges 73 and 74 counts as cycle 74, and the run stops in cycle 80
    assert loop.cycle_of(run, edges[73] + 0.4 * run.period) == 74
    assert loop.cycle_of(run, edges[74]) == 74
    assert loop.logic_end(run, edges[73] + 0.4 * run.period) == pytest.approx(edges[80] + loop.STOP_PHASE * run.period)
    # a retry's pwcl_en, later, moves the stop with it
    assert loop.logic_end(run, edges[230] + 0.2 * run.period) == pytest.approx(edges[237] + loop.STOP_PHASE * run.period)
    # never past the limit
    assert loop.logic_end(run, edges[loop.LOGIC_LIMIT - 2]) == pytest.approx(loop.logic_limit(run))
    assert loop.logic_limit(run) == pytest.approx(edges[loop.LOGIC_LIMIT] + loop.STOP_PHASE * run.period)


def test_logic_run_must_stop_where_planned():
    pwcl = loop.reference_edges(RUN, 74)[-1] - 0.3e-9
    planned = loop.logic_end(RUN, pwcl)
    assert loop.logic_stopped(RUN, planned + 20 * PS, pwcl) == planned + 20 * PS
    # a cycle early or late, as a pause that never came or a wrong cycle count would leave it
    for stop in (planned - RUN.period, planned + RUN.period):
        with pytest.raises(loop.BenchError, match="stopped at"):
            loop.logic_stopped(RUN, stop, pwcl)


def transient_deck(tmp_path, run, rise):
    """The run with the logic's transient lines on a deck of two sources: pwcl_en rising at rise
    (or never) and a slow reference edge."""
    source = f"vpe pwcl_en 0 pwl(0 0 {rise:.6e} 0 {rise + 50e-12:.6e} 1.2)" if rise else "vpe pwcl_en 0 0"
    lines = ["* pwcl_en stop", source, "r1 pwcl_en 0 1k", *loop.control_lines(None, None, loop.logic_transient(run, 1.2)),
             "wrdata stop.txt v(pwcl_en)", ".endc", ".end"]
    deck = tmp_path / "stop.sp"
    deck.write_text("\n".join(lines) + "\n")
    loop.run_ngspice(deck, tmp_path / "stop.log")
    return float(loop.read_wrdata(tmp_path / "stop.txt")["time"][-1])


@pytest.mark.parametrize("run", loop.RUNS.values())
def test_logic_transient_stops_where_logic_end_says(tmp_path, run):
    edges = loop.reference_edges(run, loop.LOGIC_LIMIT)
    for rise in (edges[73] + 0.4 * run.period, edges[150] + 0.7 * run.period):
        stopped = transient_deck(tmp_path, run, rise)
        planned = loop.logic_end(run, rise + 25e-12)
        assert planned - 6 * PS <= stopped <= planned + run.logic_step
    # without pwcl_en the run goes to the limit
    assert transient_deck(tmp_path, run, None) == pytest.approx(loop.logic_limit(run), abs=1 * PS)


def test_figure_names_carry_the_suffix_before_the_unit():
    assert loop.figure_name("duty_err_pct", "_300") == "duty_err_300_pct"
    assert loop.figure_name("phase_err_ps", "_300") == "phase_err_300_ps"
    assert loop.figure_name("locked", "_300") == "locked_300"
    assert loop.figure_name("vc1_drift", "_300") == "vc1_drift_300"
    assert loop.figure_name("main_minutes", "_300") == "main_300_minutes"
    assert loop.figure_name("duty_err_pct", "") == "duty_err_pct"


def test_choose_runs():
    assert loop.choose([]) == [RUN, SLOW]
    assert loop.choose(["300"]) == [SLOW]
    with pytest.raises(loop.BenchError, match="450"):
        loop.choose(["450"])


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


def test_logic_deck_lists_then_echoes(tmp_path):
    listing = loop.logic_deck(fake_env(tmp_path), 1.2, "logic.vvp", RUN, 0.66, 0.61, None)
    assert "\ndisplay\n" in listing and "tran 33p 6.600000e-11" in listing
    assert ".ic v(vctrl)=0.66000 v(vc1)=0.61000" in listing and " uic" not in listing
    assert ".option rshunt=1e12" in listing
    deck = loop.logic_deck(fake_env(tmp_path), 1.2, "logic.vvp", RUN, 0.66, 0.61, "main.txt", ["xdll.n1", "vctrl"])
    assert f"tran 33p {loop.logic_limit(RUN):.6e}" in deck and "stop when v(pwcl_en) > 0.6\n" in deck
    assert "let final = v(xdll.n1)[last]\necho state xdll.n1 $&final" in deck
    assert 'sim_args=["logic.vvp"]' in deck
    slow = loop.logic_deck(fake_env(tmp_path), 1.2, "logic.vvp", SLOW, 0.66, 0.61, "main.txt", ["vctrl"])
    # with the logic, both runs step at up to 33 ps
    assert f"tran 33p {loop.logic_limit(SLOW):.6e}" in slow and "300 MHz, 60% input" in slow


STATES = {"vctrl": 0.6, "vc1": 0.7, "xdll.xline.n3": 0.1, "xdll.p4": 0.01, "pre_s": 0.02, "sel_s": 1.19,
          "b0_s": 1.2, "b1_s": 0.0, "b2_s": 0.0, "cpen_s": 1.2, "oe_s": 1.2, "pe_s": 1.2, "clr_s": 0.01}


def test_held_deck_starts_from_the_run_state(tmp_path):
    start = loop.cycle_end(RUN, 80)
    deck = loop.held_deck(fake_env(tmp_path), 1.2, RUN, STATES, start, RUN.held_cycles, RUN.step, "held.txt",
                          ["vctrl", "xdll.p4"])
    assert "+ v(vctrl)=0.6\n" in deck and "+ v(vc1)=0.7\n" in deck and "+ v(xdll.xline.n3)=0.1\n" in deck
    # the logic's outputs are held at their levels, not set as initial conditions
    assert "vpre_s pre_s 0 0\n" in deck and "vsel_s sel_s 0 1.2\n" in deck and "vclr_s clr_s 0 0\n" in deck
    assert "v(sel_s)" not in deck and "d_cosim" not in deck
    times, levels = pwl_points(next(line for line in deck.splitlines() if line.startswith("vref")))
    assert levels[0] == pytest.approx(1.2)
    # the next rise comes (1 - STOP_PHASE) T on
    assert times[levels == 0][1] == pytest.approx((1 - loop.STOP_PHASE) * RUN.period, abs=0.01 * PS)
    assert f"tran 33p {RUN.held_cycles * RUN.period:.6e}" in deck and " uic" not in deck
    slow = loop.held_deck(fake_env(tmp_path), 1.2, SLOW, STATES, loop.cycle_end(SLOW, 80), SLOW.held_cycles, SLOW.step,
                          "held.txt")
    assert f"tran 66p {SLOW.held_cycles * SLOW.period:.6e}" in slow
    assert "echo state xdll.p4 $&final" in deck


def test_fine_deck_echoes_nothing(tmp_path):
    deck = loop.held_deck(fake_env(tmp_path), 1.2, SLOW, STATES, loop.cycle_end(SLOW, 160), loop.FINE_CYCLES,
                          loop.FINE_STEP, "fine.txt")
    assert f"tran 8p {loop.FINE_CYCLES * SLOW.period:.6e}" in deck and "echo state" not in deck


def lock_params():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_model import params
    return params()


@pytest.mark.parametrize("run", loop.RUNS.values())
def test_corner_plan_starts_early_by_the_preset_error(run):
    params = lock_params()
    band, lock, start = loop.corner_plan(params, run)
    # the line is faster at a higher vctrl, so an early start sits above the lock point
    assert start > lock
    fast = params.feedback_delay(band, start, params.vmid) - run.period
    assert fast == pytest.approx(-loop.PRESET_ERROR, abs=0.5 * PS)
    assert params.feedback_delay(band, lock, params.vmid) == pytest.approx(run.period, abs=0.5 * PS)


def test_corner_plan_takes_a_slower_band_at_300_mhz():
    params = lock_params()
    assert loop.corner_plan(params, SLOW)[0] > loop.corner_plan(params, RUN)[0]


def test_model_decay_follows_its_first_error():
    params = lock_params()
    band, _, _ = loop.corner_plan(params, RUN)
    early = loop.model_decay(params, band, RUN, -80 * PS, 20)
    late = loop.model_decay(params, band, RUN, 60 * PS, 20)
    assert early[0] == pytest.approx(-80 * PS, abs=1 * PS) and late[0] == pytest.approx(60 * PS, abs=1 * PS)
    assert abs(early[-1]) < 40 * PS and abs(late[-1]) < 30 * PS
    assert np.all(early[:10] < 0) and np.all(late[:10] > 0)


def pulses(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 1.2
    return wave


def edge_wave(errors, vctrl, handoff=None, corrected=None, run=RUN):
    """Reference and feedback pulses at the detector with the given fb - ref a cycle, and rxo
    100 ps ahead of the reference with clk_corr corrected after it (the detector's error when None)."""
    period = run.period
    edges = 1e-9 + np.arange(len(errors)) * period
    time = np.arange(0, edges[-1] + 2 * period, 0.25 * PS)
    fb = pulses(time, edges + errors, 0.5 * period)
    rxo = edges - 100 * PS
    sel = np.where(time > handoff, 1.2, 0.0) if handoff else np.zeros_like(time)
    return {"time": time, "v(xdll.ref_g)": pulses(time, edges, 0.5 * period), "v(xdll.fb_g)": fb, "v(xdll.fbm)": fb,
            "v(clk_out)": fb, "v(xdll.rxo)": pulses(time, rxo, 0.5 * period),
            "v(clk_corr)": pulses(time, rxo + (errors if corrected is None else corrected), 0.5 * period),
            "v(vctrl)": np.interp(time, [0, time[-1]], vctrl), "v(lock_miss)": np.zeros_like(time),
            "v(sel_corr)": sel, "v(out_en)": sel, "v(pwcl_en)": sel, "v(preset)": np.zeros_like(time)}


def test_run_figures_correction_sign_and_offset():
    errors = -100 * PS * 0.85 ** np.arange(60) - 10 * PS
    handoff = 1e-9 + 45.5 * RUN.period
    wave = edge_wave(errors, [0.7, 0.65], handoff)
    figures, decay = loop.run_figures(wave, 1.2, RUN, loop.sequence(wave, 1.2))
    assert figures["correction_right_sign"] == 1 and figures["lock_flagged"] == 1
    # the first START_EDGES comparisons carry the line's first pulse and are left out
    skip = loop.START_EDGES
    assert figures["preset_error_ps"] == pytest.approx(np.mean(errors[skip:skip + 2]) / PS, abs=0.5)
    assert figures["handoff_step_ps"] == pytest.approx(0, abs=1)
    assert figures["pwcl_cycle"] == figures["enable_cycle"] == figures["handoff_cycle"]
    # comparisons from START_EDGES up to the hand-off, after edge 45
    assert decay.size == 46 - skip and decay[0] == pytest.approx(errors[skip], abs=0.5 * PS)
    # the pump running the wrong way, or a late start, is no correction
    wrong = edge_wave(errors, [0.65, 0.7], handoff)
    assert loop.run_figures(wrong, 1.2, RUN, loop.sequence(wrong, 1.2))[0]["correction_right_sign"] == 0
    late = edge_wave(-errors, [0.7, 0.65], handoff)
    assert loop.run_figures(late, 1.2, RUN, loop.sequence(late, 1.2))[0]["correction_right_sign"] == 0


def test_run_figures_without_a_handoff_are_not_locked():
    errors = -100 * PS * 0.85 ** np.arange(40)
    wave = edge_wave(errors, [0.7, 0.65])
    figures, _ = loop.run_figures(wave, 1.2, RUN, loop.sequence(wave, 1.2))
    assert figures["lock_flagged"] == 0 and figures["handoff_cycle"] == -1
    assert loop.sequence(wave, 1.2)["pwcl"] is None


def fine_wave(detector_ps, corrected_ps, run=RUN, drift=0.0):
    wave = edge_wave(np.full(12, detector_ps * PS), [0.6, 0.6], corrected=np.full(12, corrected_ps * PS), run=run)
    wave["i(vdd)"] = np.full(wave["time"].size, -2e-3)
    # vc1 with a ripple a cycle on its drift
    cycles = (wave["time"] - 1e-9) / run.period
    wave["v(vc1)"] = 0.55 + drift * cycles + 2e-3 * np.sin(2 * np.pi * cycles)
    return wave


def test_fine_figures_phase_between_rxo_and_clk_corr():
    figures = loop.fine_figures(fine_wave(12, -25), 1.2, RUN, 10 * PS)
    assert figures["phase_offset_ps"] == pytest.approx(-25, abs=0.5)
    assert figures["phase_err_ps"] == pytest.approx(25, abs=0.5)
    assert figures["phase_det_offset_ps"] == pytest.approx(12, abs=0.5)
    assert figures["continuation_jump_ps"] == pytest.approx(2, abs=0.5)
    assert figures["duty_fine_pct"] == pytest.approx(50, abs=0.3)
    assert figures["power_mw"] == pytest.approx(2.4, rel=0.01)
    # the two swapped: a detector error does not stand in for the path's
    swapped = loop.fine_figures(fine_wave(-25, 12), 1.2, RUN, 10 * PS)
    assert swapped["phase_offset_ps"] == pytest.approx(12, abs=0.5)
    assert swapped["phase_det_ps"] == pytest.approx(25, abs=0.5)


@pytest.mark.parametrize("drift", [0.4e-3, -0.25e-3])
def test_fine_figures_vc1_drift_a_cycle(drift):
    for run in loop.RUNS.values():
        figures = loop.fine_figures(fine_wave(0, 0, run, drift), 1.2, run, 0.0)
        assert figures["vc1_drift"] == pytest.approx(drift, abs=2e-6)


def test_fine_figures_leave_out_a_clk_corr_edge_whose_rxo_edge_is_past_the_stop():
    wave = fine_wave(12, -25)
    rxo = wave["v(xdll.rxo)"]
    rises = np.flatnonzero(np.diff((rxo > 0.6).astype(int)) == 1)
    # the run stops between the last clk_corr edge and its rxo edge
    end = rises[-1] - 1
    cut = {name: values[:end] for name, values in wave.items()}
    assert loop.fine_figures(cut, 1.2, RUN, 10 * PS)["phase_offset_ps"] == pytest.approx(-25, abs=0.5)
    # an rxo edge missing inside the run still fails
    gap = wave["v(xdll.rxo)"].copy()
    gap[rises[5] - 10:rises[5] + int(0.6 * RUN.period / (0.25 * PS))] = 0.0
    with pytest.raises(loop.BenchError, match="clk_corr against rxo"):
        loop.fine_figures(wave | {"v(xdll.rxo)": gap}, 1.2, RUN, 10 * PS)


def test_fine_figures_without_clk_corr_fail():
    wave = fine_wave(0, 0)
    wave["v(clk_corr)"] = np.zeros_like(wave["time"])
    with pytest.raises(loop.BenchError, match="clk_corr"):
        loop.fine_figures(wave, 1.2, RUN, 0.0)


# test params: C1 1 pF, 10 uA each way, the cell 250 ps at 0.35 V, 100 ps at 0.6 V, 5 ps at 0.85 V
def rest(drift, vc1=0.6, duty=0.49, tau=15.0, after=60.0, run=RUN):
    return loop.rest_figures(lock_params(), run, duty, vc1, drift, tau, after)


def test_rest_from_a_small_drift():
    # 0.01 mV a cycle is 0.5 ps of high time short of dpump's rest, 0.03% of T
    figures = rest(1e-5)
    assert figures["dpump_err_ps"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["at_rest"] == 1 and figures["duty_pct"] == pytest.approx(49)
    assert figures["duty_err_pct"] == pytest.approx(1)
    assert figures["vc1_margin_v"] == pytest.approx(0.25)


def test_rest_read_off_the_drift_both_ways():
    # 0.1 mV a cycle up: 5 ps short of rest, so the cell moves 10 ps faster and the high time 5 ps on
    up = rest(1e-4)
    assert up["at_rest"] == 0 and up["trim_reach"] == 1
    assert up["dpump_err_pct"] == pytest.approx(-5e-12 / RUN.period * 100)
    assert up["trim_target_ps"] == pytest.approx(90, abs=1e-6)
    assert up["duty_pct"] == pytest.approx(49 + 5e-12 / RUN.period * 100)
    down = rest(-1e-4)
    assert down["trim_target_ps"] == pytest.approx(110, abs=1e-6)
    assert down["duty_pct"] == pytest.approx(49 - 5e-12 / RUN.period * 100)
    # the same drift is half the share of a 300 MHz period
    assert rest(1e-4, run=SLOW)["dpump_err_pct"] == pytest.approx(up["dpump_err_pct"] / 2)


def test_rest_past_the_cell_stops_at_the_window():
    # 1 mV a cycle up asks the cell for 0 ps; it stops at 5 ps, 95 ps faster, 47.5 ps of high time
    figures = rest(1e-3)
    assert figures["trim_reach"] == 0
    assert figures["duty_pct"] == pytest.approx(49 + 47.5e-12 / RUN.period * 100)


def test_rest_not_near_a_rail():
    # a small error, but vc1 reaches the window's top within the horizon
    figures = rest(1e-5, vc1=0.849)
    assert figures["at_rest"] == 0 and figures["vc1_margin_v"] == pytest.approx(0.001)
    assert rest(-1e-5, vc1=0.849)["at_rest"] == 1
    # past the window's top and still climbing
    past = rest(1e-5, vc1=0.9)
    assert past["vc1_margin_v"] == pytest.approx(-0.05) and past["at_rest"] == 0


def test_rest_needs_the_main_loop_settled():
    assert "duty_pct" not in rest(1e-4, tau=25.0, after=60.0)
    assert "duty_err_pct" not in rest(1e-4, tau=float("nan"))
    # at rest, the main loop's settling does not matter
    assert rest(1e-5, tau=25.0, after=60.0)["duty_pct"] == pytest.approx(49)


def test_model_decay_agrees_with_itself_and_not_with_a_faster_loop():
    from measure import decay_agreement_pct
    params = lock_params()
    band, _, _ = loop.corner_plan(params, RUN)
    model = loop.model_decay(params, band, RUN, -200 * PS, 40)
    assert decay_agreement_pct(model - 15 * PS, model, -15 * PS)["error_pct"] < 1
    # a run whose error shrinks twice as fast a cycle
    faster = model[0] * (model / model[0]) ** 2
    assert decay_agreement_pct(faster, model, 0.0)["error_pct"] > 20


def test_model_comparison_from_the_run_first_error():
    params = lock_params()
    band, _, _ = loop.corner_plan(params, RUN)
    model = loop.model_decay(params, band, RUN, -200 * PS, 40)
    figures, modelled = loop.model_comparison(params, band, RUN, model - 15 * PS, -15 * PS, False)
    assert figures["model_err_pct"] < 1 and modelled[0] == pytest.approx(-200 * PS, abs=1 * PS)
    # a start past the model's window fails the bench, and after a retry only the comparison
    far = np.full(40, -5e-9)
    with pytest.raises(loop.BenchError, match="no vctrl"):
        loop.model_comparison(params, band, RUN, far, 0.0, False)
    assert loop.model_comparison(params, band, RUN, far, 0.0, True) == ({}, None)
    # a garbled decay gives no figures either way
    garbled = model.copy()
    garbled[3] = np.nan
    figures, _ = loop.model_comparison(params, band, RUN, garbled, 0.0, False)
    assert "model_err_pct" not in figures


def test_decay_tau_of_the_main_loop():
    decay = -70 * PS * 0.9 ** np.arange(37) - 27 * PS
    assert loop.decay_tau(decay, -27 * PS) == pytest.approx(-1 / np.log(0.9), rel=1e-3)
    assert np.isnan(loop.decay_tau(np.full(37, -27 * PS), 0.0))


def test_handoff_step_carries_each_side_to_the_handoff():
    cycles = np.arange(60)
    errors = -100 * PS * 0.9 ** cycles + np.where(cycles >= 46, 20 * PS, 0.0)
    handoff = 1e-9 + 45.5 * RUN.period
    wave = edge_wave(errors, [0.7, 0.65], handoff)
    figures, _ = loop.run_figures(wave, 1.2, RUN, loop.sequence(wave, 1.2))
    # a mean of each window would add the decay between them, about 13 ps here
    assert figures["handoff_step_ps"] == pytest.approx(20, abs=1.5)
    flat = edge_wave(-100 * PS * 0.9 ** cycles, [0.7, 0.65], handoff)
    assert loop.run_figures(flat, 1.2, RUN, loop.sequence(flat, 1.2))[0]["handoff_step_ps"] == pytest.approx(0, abs=1.5)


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


def test_held_figures_over_the_last_cycles():
    start = loop.cycle_end(RUN, 80)
    errors = np.concatenate((np.full(40, -30 * PS), np.full(20, -8 * PS)))
    wave = edge_wave(errors, [0.6, 0.6])
    # the wave's own edges start at 1 ns; move them onto the held run's reference edges
    shift = loop.reference_edges(RUN, 81)[-1] - 1e-9
    wave["time"] = wave["time"] + shift
    cycles = (wave["time"] - start) / RUN.period
    wave["v(vc1)"] = 0.6 - 0.2e-3 * cycles
    figures = loop.held_figures(wave, 1.2, RUN)
    assert figures["run_end_offset_ps"] == pytest.approx(-8, abs=0.5)
    assert figures["vc1_drift_held"] == pytest.approx(-0.2e-3, rel=1e-3)
    assert figures["held_min_pulse_pct"] == pytest.approx(50, abs=0.5)
    assert figures["held_miss"] == 0


# the loop's page at the crossings

def loop_result(locked=1):
    figures = {"locked": locked, "duty_pct": 49.2, "duty_err_pct": 0.8, "locked_300": 1, "duty_300_pct": 48.1,
               "duty_err_300_pct": 1.9, "vc1_drift_300": 4e-4, "phase_offset_ps": -22.5}
    rows = [("lock_corners", "met" if locked else "missed", "1"), ("duty_300", "met", "1.9 %")]
    return {"figures": figures, "rows": rows, "commit": "f904cc5"}


def test_loop_page_shows_both_runs_and_the_commit():
    import crossings
    page = crossings.report_loop({"slow_cold": loop_result(), "fast_hot_low": {"error": "not run", "commit": "unknown"}})
    assert "Of 2 runs, 1 completed." in page and "``fast_hot_low``: not run" in page
    lines = page.splitlines()
    first = lines.index("   * - ``slow_cold``")
    # crossing, run, commit, then the columns in order: locked, duty at rest, the fine cycles' duty
    assert lines[first + 1:first + 5] == ["     - 600 MHz, 30%", "     - f904cc5", "     - 1", "     - 49.2"]
    second = lines.index("     - 300 MHz, 60%")
    assert lines[second + 1:second + 4] == ["     - f904cc5", "     - 1", "     - 48.1"]
    assert "     - 0.0004" in lines[second:second + 12]


def test_loop_page_shows_a_retry_and_the_model_at_600_mhz_only():
    import crossings
    result = loop_result()
    result["figures"].update(retries=1, pwcl_cycle=213, main_cycles=219, model_err_pct=12.5, retries_300=0,
                             pwcl_cycle_300=74, main_300_cycles=80)
    lines = crossings.report_loop({"slow_cold": result}).splitlines()
    headings = [heading for heading, _ in crossings.LOOP_COLUMNS]
    first = lines.index("   * - ``slow_cold``") + 3
    second = lines.index("     - 300 MHz, 60%") + 2
    shown = dict(zip(headings, [line.removeprefix("     - ") for line in lines[first:first + len(headings)]]))
    assert shown["Retries"] == "1" and shown["pwcl_en cycle"] == "213" and shown["Cycles with the logic"] == "219"
    assert shown["Model error (%)"] == "12.5"
    shown = dict(zip(headings, [line.removeprefix("     - ") for line in lines[second:second + len(headings)]]))
    assert shown["Retries"] == "0" and shown["pwcl_en cycle"] == "74" and shown["Model error (%)"] == "none"


def test_loop_page_lists_a_missed_row():
    import crossings
    page = crossings.report_loop({"slow_cold": loop_result(locked=0)})
    assert "- ``slow_cold``: lock_corners 1" in page


def test_loop_run_needs_every_row(tmp_path, monkeypatch):
    import crossings
    folder = tmp_path / "loop.slow_cold.drawn" / "spec" / "loop" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* vcdl, extracted by Magic\n")
    with pytest.raises(ValueError, match="duty_300"):
        crossings.check_drawn(tmp_path / "loop.slow_cold.drawn", "loop", "slow_cold",
                              {"locked": 1}, [("lock_corners", "met", "1")])


def test_drift_over_an_odd_number_of_cycles():
    edges = np.arange(11.0)
    assert loop.odd_cycles(edges).size == 10 and loop.odd_cycles(edges)[0] == 1
    assert loop.odd_cycles(edges[:10]).size == 10


def test_fine_figures_drift_ignores_an_alternating_ripple():
    wave = fine_wave(0, 0, drift=0.1e-3)
    cycles = np.floor((wave["time"] - 1e-9) / RUN.period)
    # every other cycle 0.3 mV higher, as the run's period-two ripple
    wave["v(vc1)"] = wave["v(vc1)"] + 0.3e-3 * (cycles % 2)
    assert loop.fine_figures(wave, 1.2, RUN, 0.0)["vc1_drift"] == pytest.approx(0.1e-3, abs=1e-6)


def test_failed_loop_run_keeps_its_figures(tmp_path, monkeypatch):
    import crossings
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    folder = tmp_path / "loop.slow_cold.drawn" / "spec" / "loop" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("locked = 1\nduty_pct = 49.1\nloop bench failed: the run at 300 MHz failed\n")
    (tmp_path / "loop.slow_cold.drawn.txt").write_text("loop slow_cold: the command of bench loop exited with 1\n")
    (tmp_path / "loop.slow_cold.drawn.commit").write_text("16438df\n")
    result = crossings.collect_loop("slow_cold")
    assert "exited with 1" in result["error"] and result["figures"]["duty_pct"] == pytest.approx(49.1)
    assert result["commit"] == "16438df"
    assert crossings.collect_loop("fast_hot_low") == {"error": "not run", "commit": "unknown"}
