import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402
from model import analysis  # noqa: E402
from model.params import ParameterError, Params, load_corner  # noqa: E402
from model.sequence import StartUp, lock_cycles, ready_cycles, run  # noqa: E402
from model.table import collect  # noqa: E402

VDD = 1.2
VCTRL = np.linspace(0.35, 0.85, 6)
FREF = 500e6
PERIOD = 1 / FREF
KDL = 1e-9
CAP = 1e-12


def record(gain=0.25, band_gains=None, source=10e-6, sink=10e-6, preset_error=-0.1, lock_band=3):
    """Bands 0.4 ns apart with a straight T(vctrl) of slope -KDL, so a = Icp KDL / C exactly.
    At FREF the search keeps lock_band, whose delay at vpreset (0.85 V) is (1 + preset_error) T."""
    gains = band_gains or [gain] * 8
    at_preset = PERIOD * (1 + preset_error)
    delay = [[at_preset + (band - lock_band) * 0.4e-9 + KDL * (0.85 - v) for v in VCTRL] for band in range(8)]
    currents = [[a * CAP / KDL] * len(VCTRL) for a in gains]
    return {
        "vdd": VDD, "vpreset": 0.85, "vsearch": 0.75, "vmid": 0.6, "window": [0.35, 0.85],
        "line": {"vctrl": VCTRL.tolist(), "delay": delay},
        "pump": {"vctrl": VCTRL.tolist(), "up": currents, "down": currents, "cap": CAP},
        "dpump": {"fref": [300e6, 600e6], "vc1": [0.35, 0.85], "source": [[source] * 2] * 2,
                  "sink": [[sink] * 2] * 2, "cap": 1e-12},
        "lock_points": [lock_point(600e6)],
        "output_skew": 0.0, "lock_window": 0.125, "timeout_periods": 2,
    }


def lock_point(fref, duty_point=100e-12):
    return {"fref": fref, "duty_in": 0.3, "band": 3, "vctrl": 0.6, "handoff_step": 0.0,
            "trim": {"vc1": [0.35, 0.6, 0.85], "delay": [250e-12, 100e-12, 5e-12]},
            "paths": {"g": 30e-12, "p": 150e-12, "q": 110e-12, "duty_point": duty_point}}


def set_trim(table, vc1, delay):
    for point in table["lock_points"]:
        point["trim"] = {"vc1": vc1, "delay": delay}


def params(**options):
    return Params(record(**options), "test")


# sampled loop

@pytest.mark.parametrize("gain", [0.25, 0.1])
def test_error_decays_by_one_minus_a(gain):
    errors = model.period_step_response(params(gain=gain), FREF, 3, 0.02, 12, duty_loop=False)
    step = 0.02 * PERIOD
    assert errors[0] == pytest.approx(-step, rel=1e-6)
    assert errors[1:] / errors[:-1] == pytest.approx(1 - gain, rel=1e-6)


def test_longer_period_leaves_the_feedback_early():
    errors = model.period_step_response(params(), FREF, 3, 0.02, 3, vc1=0.6)
    assert np.all(errors < 0)
    errors = model.period_step_response(params(), FREF, 3, -0.02, 3, vc1=0.6)
    assert np.all(errors > 0)


def test_exact_bandwidth_of_the_sampled_loop():
    assert analysis.exact_bandwidth(0.25) == pytest.approx(0.0462, abs=2e-4)
    assert analysis.exact_bandwidth(0.268) == pytest.approx(0.050, abs=3e-4)


@pytest.mark.parametrize("gain", [0.25, 0.125])
def test_bandwidth_from_the_sampled_response(gain):
    errors = model.period_step_response(params(gain=gain), FREF, 3, 0.002, 400, duty_loop=False)
    found = analysis.bandwidth_from_response(errors, 0.002 * PERIOD)
    assert found == pytest.approx(analysis.exact_bandwidth(gain), rel=0.01)


def test_bandwidth_rejects_an_unsettled_response():
    errors = model.period_step_response(params(gain=0.01), FREF, 3, 0.002, 20, duty_loop=False)
    with pytest.raises(model.ModelError):
        analysis.bandwidth_from_response(errors, 0.002 * PERIOD)


def test_worst_bandwidth_in_both_orders():
    # 500 MHz keeps band 3 and 350 MHz band 5, with different gains
    gains = [0.05, 0.05, 0.05, 0.1, 0.05, 0.25, 0.05, 0.05]
    weak = dict(source=1e-9, sink=1e-9)
    frequencies = [500e6, 350e6]
    assert [model.search_band(params(), 1 / f) for f in frequencies] == [3, 5]
    forward = model.bandwidth_ratio(params(band_gains=gains, **weak), frequencies)
    backward = model.bandwidth_ratio(params(band_gains=gains, **weak), frequencies[::-1])
    assert forward == backward == pytest.approx(analysis.exact_bandwidth(0.25), rel=0.01)


# both loops together

def linear_trim(**options):
    """The test record with a straight trim curve of 500 ps/V, so b = 2 K_t I / C1 at every vc1."""
    table = record(**options)
    set_trim(table, [0.35, 0.85], [250e-12, 0.1e-12])
    return Params(table, "test")


@pytest.mark.parametrize("gain", [0.25, 0.1])
def test_pair_without_duty_loop_is_the_single_loop(gain):
    assert analysis.pair_bandwidth(gain, 0.0) == pytest.approx(analysis.exact_bandwidth(gain), rel=1e-6)


def test_pair_response_hand_checked():
    # z = j: w = j - 1, w^2 = -2j; numerator -0.2552 + 0.26j, denominator -0.2752 - 1.72j
    assert abs(analysis.pair_response(0.24, 0.04, np.pi / 2)) == pytest.approx(0.36432 / 1.74187, rel=1e-4)


def test_pair_bandwidth_at_the_top_of_the_gain_budget():
    # b doubled gives 0.0517 and halved 0.0460
    assert analysis.pair_bandwidth(0.24, 0.04) == pytest.approx(0.0480, abs=2e-4)
    assert analysis.pair_bandwidth(0.24, 0.04) < 0.05 < analysis.pair_bandwidth(0.25, 0.0625)


def test_slow_mode_hand_checked():
    # eigenvalues of [[a, a], [b/2, b]]: (a + b -+ sqrt((a + b)^2 - 2ab)) / 2
    slow = (0.088 - np.sqrt(0.088 ** 2 - 2 * 0.053 * 0.035)) / 2
    assert slow == pytest.approx(0.012243, abs=1e-6)
    _, found = analysis.pair_time_constants(0.053, 0.035)
    assert found == pytest.approx(-1 / np.log(1 - slow), rel=1e-6)
    assert found == pytest.approx(81.2, abs=0.1)
    assert analysis.pair_time_constants(0.053, 0.0)[1] == np.inf


@pytest.mark.parametrize("a, b", [(2.5, 0.04), (0.1, -0.01), (float("nan"), 0.04), (0.0, 0.04)])
def test_unstable_or_garbled_pair_fails(a, b):
    with pytest.raises(model.ModelError):
        analysis.pair_bandwidth(a, b)


@pytest.mark.parametrize("fref", [300e6, 500e6])
def test_core_duty_decays_at_the_pair_slow_mode(fref):
    corner = linear_trim(gain=0.1, source=40e-6, sink=40e-6)
    band = model.search_band(corner, 1 / fref)
    b = analysis.duty_gain(corner, band, fref)
    assert b == pytest.approx(2 * 499.8e-12 * 40e-6 / 1e-12, rel=1e-6)
    _, rest = analysis.duty_rest(corner, band, fref)
    core, controls = analysis.locked_core(corner, fref, band, vc1=corner.vmid)
    errors = []
    for _ in range(300):
        core.cycle(controls)
        errors.append(core.duty - rest)
    ratio = errors[250] / errors[249]
    assert ratio == pytest.approx(np.exp(-1 / analysis.pair_time_constants(0.1, b)[1]), abs=1e-5)


@pytest.mark.parametrize("source, sink, vc1, expected", [
    (10e-6, 10e-6, 0.5, 0.012), (12e-6, 8e-6, 0.5, 0.012), (8e-6, 12e-6, 0.5, 0.012),
    (10e-6, 10e-6, 0.7, 0.0076), (5e-6, 5e-6, 0.7, 0.0038)])
def test_duty_gain_hand_checked(source, sink, vc1, expected):
    # the trim curve falls 600 ps/V below 0.6 V and 380 ps/V above it, C1 is 1 pF
    corner = params(source=source, sink=sink)
    assert analysis.duty_gain(corner, 3, FREF, vc1) == pytest.approx(expected, rel=1e-6)


def test_pair_bandwidth_worst_in_both_orders():
    gains = [0.05, 0.05, 0.05, 0.1, 0.05, 0.2, 0.05, 0.05]
    strong = dict(source=40e-6, sink=40e-6)
    frequencies = [500e6, 350e6]
    forward = model.bandwidth_ratio(linear_trim(band_gains=gains, **strong), frequencies)
    backward = model.bandwidth_ratio(linear_trim(band_gains=gains, **strong), frequencies[::-1])
    assert forward == backward == pytest.approx(analysis.pair_bandwidth(0.2, 0.04), rel=1e-3)
    assert forward > analysis.exact_bandwidth(0.2)


def test_duty_loop_settles_in_a_few_hundred_cycles():
    fast = analysis.duty_settling_cycles(linear_trim(gain=0.1, source=40e-6, sink=40e-6), 300e6)
    slow = analysis.duty_settling_cycles(linear_trim(gain=0.1, source=4e-6, sink=4e-6), 300e6, limit=8000)
    assert 0 < fast < 300
    assert slow > 5 * fast
    with pytest.raises(model.ModelError):
        analysis.duty_settling_cycles(linear_trim(gain=0.1, source=4e-6, sink=4e-6), 300e6, limit=100)


@pytest.mark.parametrize("current, most", [(25e-6, 110), (2.5e-6, 200)])
def test_ready_waits_for_the_duty_loop(current, most):
    # vc1 starts at vmid 4.8% off duty at 600 MHz, outside the monitor's window; b is 0.04 and 0.004
    table = record(gain=0.1, source=current, sink=current)
    set_trim(table, [0.35, 0.85], [400e-12, 0.1e-12])
    table["output_skew"] = -30e-12
    corner = Params(table, "test")
    assert analysis.duty_gain(corner, 2, 600e6) == pytest.approx(current * 1600e-12 / 1e-12, rel=1e-3)
    extra = ready_cycles(corner, 600e6) - lock_cycles(corner, 600e6)
    assert most - 100 < extra <= most


# start-up sequence

def test_cold_start_hand_checked():
    # flush, three trials and acquisition presets end at clk_div edge 17 (cycle 136); the first
    # comparison at cycle 138 is already in the window, edges 18 to 20 see discarded samples,
    # edges 21 and 22 the clean samples of edges 19 and 20, so sel_corr rises at edge 22 and
    # the output opens at edge 25: 200 reference cycles
    assert lock_cycles(params(), FREF) == 200


def test_band_zero_costs_one_more_trial():
    corner = params(lock_band=0)
    assert model.search_band(corner, PERIOD) == 0
    assert lock_cycles(corner, FREF) == 200 + 32


def test_slow_acquisition_counts_only_clean_cycles():
    # 400 ps early at a = 0.02 stays outside the 250 ps window for comparisons 0 to 23 (cycles
    # 138 to 161), so edge 21 (cycles 161 to 168) still samples a miss, edges 22 and 23 are clean,
    # sel_corr rises at edge 25 and the output opens at edge 28
    assert lock_cycles(params(gain=0.02, preset_error=-0.2), FREF) == 224


def test_ready_hand_checked():
    # the output opens at edge 25 (cycle 200) and the duty monitor's average passes 46% in the
    # cycle of edge 28, so edges 30 to 37 see 8 samples of duty_flag low: 296 reference cycles
    assert ready_cycles(params(), FREF) == 296


def test_no_ready_without_a_good_duty_or_a_lock():
    # 500 ps of output skew is a quarter of the period, past the trimmed cell's reach
    assert lock_cycles(skewed(500e-12), FREF) == 200
    assert ready_cycles(skewed(500e-12), FREF) is None
    assert ready_cycles(params(), 3e9) is None


def flag_sequence(step_flags, edges):
    """StartUp stepped on given flags; step_flags(edge, logic) returns lock_miss for that edge.
    Returns the state after each edge, edge 1 first."""
    logic = StartUp()
    states = []
    for edge in range(1, edges + 1):
        flags = dict.fromkeys(model.FLAGS, False)
        flags["early"] = True
        flags["lock_miss"] = step_flags(edge, logic)
        logic.step(flags)
        states.append(logic.state)
    return states


def first(states, name):
    return states.index(name) + 1


def test_stale_samples_are_not_counted():
    # lock_miss low under preset, so the samples from before the release look clean
    states = flag_sequence(lambda edge, logic: False, 40)
    release = first(states, "acquire")
    assert first(states, "handoff") == release + 5
    assert first(states, "run") == release + 8


@pytest.mark.parametrize("after, opened", [(1, 4), (2, 3)])
def test_miss_just_after_handoff(after, opened):
    # a miss in the first sample taken after sel_corr rose (edge H + 1, seen at H + 3) holds the
    # output one edge longer; one in the next sample is seen after the output has opened
    handoff = []

    def miss(edge, logic):
        if logic.state == "handoff" and not handoff:
            handoff.append(edge - 1)
        return bool(handoff) and edge == handoff[0] + after

    states = flag_sequence(miss, 40)
    assert first(states, "run") == handoff[0] + opened
    assert "drop" not in states


def test_four_counted_misses_drop_the_handoff():
    # misses from edge H + 1 on: the one seen at H + 3 keeps the output shut but is not counted,
    # and H + 4 to H + 7 make 4
    handoff = []

    def miss(edge, logic):
        if logic.state == "handoff" and not handoff:
            handoff.append(edge - 1)
        return bool(handoff)

    states = flag_sequence(miss, 40)
    assert "run" not in states
    assert first(states, "drop") == handoff[0] + 7


def test_lock_miss_is_sticky_until_cleared():
    core = model.Core(params(preset_error=-0.1), FREF)
    controls = dict(dict.fromkeys(model.CONTROLS, False), band=3, cp_en=True)
    clear = dict(controls, miss_clr=True)
    # held under preset, kept through the release cycle, which has no comparison
    assert core.cycle(dict(clear, preset=True))["lock_miss"]
    assert core.cycle(controls)["lock_miss"]
    assert not core.cycle(clear)["lock_miss"]
    assert not core.cycle(controls)["lock_miss"]

    # a period a third shorter puts the feedback 467 ps late, outside the 167 ps window
    core.set_reference(1.5 * FREF)
    assert core.cycle(clear)["lock_miss"]
    core.set_reference(FREF)
    assert core.cycle(controls)["lock_miss"]
    assert not core.cycle(clear)["lock_miss"]


def test_worst_lock_time_in_both_orders():
    slow = params(band_gains=[0.25, 0.25, 0.25, 0.25, 0.25, 0.02, 0.25, 0.25], preset_error=-0.2)
    frequencies = [500e6, 350e6]
    forward = analysis.worst_lock_cycles(slow, frequencies, (0.3,))
    backward = analysis.worst_lock_cycles(slow, frequencies[::-1], (0.3,))
    assert forward == backward == max(lock_cycles(slow, f) for f in frequencies)
    assert forward > 200


def test_reference_faster_than_every_band_ends_in_cal_fail():
    corner = params()
    assert model.search_band(corner, 1 / 3e9) is None
    core = model.Core(corner, 3e9)
    logic = StartUp()
    run(core, logic, 3000)
    assert logic.cal_fail
    assert logic.controls["preset"] and not logic.controls["cp_en"]
    assert lock_cycles(corner, 3e9) is None


def test_reference_stops_and_returns_at_another_frequency():
    corner = params()
    core = model.Core(corner, FREF)
    logic = StartUp()
    run(core, logic, 3000, lambda logic, core: logic.state == "run")
    assert logic.band == 3
    core.set_reference(None)
    _, flags = run(core, logic, 1)
    assert not flags["missing_live"]
    _, flags = run(core, logic, 1)
    assert flags["missing_live"] and flags["missing"] and flags["lock_miss"]
    core.set_reference(350e6)
    states = []
    run(core, logic, 3000, lambda logic, core: states.append(logic.state) or (logic.state == "run" and "flush" in states))
    assert logic.state == "run" and logic.band == 5
    assert not core.missing


def test_missing_is_sticky_only_when_armed():
    core = model.Core(params(), FREF)
    controls = dict.fromkeys(model.CONTROLS, False)
    controls["band"] = 3
    core.set_reference(None)
    for _ in range(3):
        flags = core.cycle(controls)
    assert flags["missing_live"] and not flags["missing"]
    flags = core.cycle(dict(controls, arm=True))
    assert flags["missing"]
    core.set_reference(FREF)
    assert core.cycle(controls)["missing"]
    assert not core.cycle(dict(controls, missing_clr=True))["missing"]


def test_missing_control_fails():
    core = model.Core(params(), FREF)
    with pytest.raises(KeyError):
        core.cycle({"band": 0, "preset": True})
    with pytest.raises(ValueError):
        core.cycle(dict(dict.fromkeys(model.CONTROLS, False), band=8))


# duty loop

def test_balanced_pump_settles_at_half():
    assert analysis.settled_duty(params(), 300e6) == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("source, sink", [(10.2e-6, 9.8e-6), (9.8e-6, 10.2e-6)])
def test_pump_mismatch_sets_the_duty(source, sink):
    duty = analysis.settled_duty(params(source=source, sink=sink), 300e6)
    assert duty == pytest.approx(source / (source + sink), abs=1e-4)
    assert analysis.duty_error_pct(params(source=source, sink=sink), (300e6,)) == pytest.approx(1.0, abs=0.02)


def skewed(skew):
    table = record()
    table["output_skew"] = skew
    return Params(table, "test")


@pytest.mark.parametrize("skew, vc1", [(20e-12, 0.5333), (-20e-12, 0.7053)])
def test_output_skew_is_inside_the_duty_loop(skew, vc1):
    # the trimmed cell takes duty_point + 2 skew, read off the test's trim table
    found, duty = analysis.duty_rest(skewed(skew), 6, 300e6)
    assert duty == pytest.approx(0.5, abs=1e-6)
    assert found == pytest.approx(vc1, abs=1e-3)


@pytest.mark.parametrize("skew, fref, duty", [(-60e-12, 300e6, 0.49625), (-60e-12, 600e6, 0.4925),
                                              (90e-12, 300e6, 0.5045), (90e-12, 600e6, 0.509)])
def test_duty_misses_half_once_the_trim_runs_out(skew, fref, duty):
    # vc1 stops at the window's end, 5 ps or 250 ps of trim, and the rest is left over
    assert analysis.settled_duty(skewed(skew), fref) == pytest.approx(duty, abs=1e-5)


# parameter files

def test_committed_table_loads_every_corner():
    for name in ("typ", "slow", "fast"):
        assert load_corner(name).name == name


def write(tmp_path, table):
    path = tmp_path / "corners.json"
    path.write_text(table if isinstance(table, str) else json.dumps(table))
    return path


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        load_corner("typ", tmp_path / "none.json")
    with pytest.raises(ParameterError, match="not JSON"):
        load_corner("typ", write(tmp_path, "{corners: "))
    with pytest.raises(ParameterError, match="no corners"):
        load_corner("typ", write(tmp_path, {"typ": record()}))
    with pytest.raises(ParameterError, match="no corner slow"):
        load_corner("slow", write(tmp_path, {"corners": {"typ": record()}}))


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("pump"), "pump is missing"),
    (lambda r: r["pump"].pop("cap"), "cap is missing"),
    (lambda r: r["line"]["delay"].pop(), "8 rows"),
    (lambda r: r["line"]["delay"][2].__setitem__(1, float("nan")), "8 rows"),
    (lambda r: r["line"]["delay"][2].reverse(), "fall as vctrl rises"),
    (lambda r: r["pump"]["up"][0].__setitem__(0, -1e-6), "positive"),
    (lambda r: r["lock_points"][0]["trim"].__setitem__("delay", "fast"), "not a list"),
    (lambda r: r["lock_points"][0].pop("trim"), "trim is missing"),
    (lambda r: r.pop("lock_points"), "lock_points is missing"),
    (lambda r: r["lock_points"][0].pop("fref"), "fref is missing"),
    (lambda r: r["line"]["delay"].__setitem__(4, "slow"), "8 rows"),
    (lambda r: r["line"].__setitem__("delay", [None] * 8), "no band"),
    (lambda r: r.__setitem__("vsearch", 2.0), "outside"),
    (lambda r: r["lock_points"][0]["paths"].__setitem__("q", None), "not a number"),
])
def test_garbled_corner_fails(change, message):
    broken = copy.deepcopy(record())
    change(broken)
    with pytest.raises(ParameterError, match=message):
        Params(broken, "test")


def test_collect_needs_every_corner_from_its_own_run(tmp_path):
    for name in ("typ", "slow", "fast"):
        (tmp_path / f"{name}.json").write_text(json.dumps(dict(record(), run={"corner": name, "source": "schematic"})))
    table = collect(tmp_path)
    assert table["estimate"] is False and table["schematic"] is True
    assert set(table["corners"]) == {"typ", "slow", "fast"}

    (tmp_path / "slow.json").write_text(json.dumps(dict(record(), run={"corner": "typ", "source": "schematic"})))
    with pytest.raises(ParameterError, match="another corner"):
        collect(tmp_path)
    (tmp_path / "slow.json").write_text("{")
    with pytest.raises(ParameterError, match="not JSON"):
        collect(tmp_path)
    (tmp_path / "slow.json").unlink()
    with pytest.raises(ParameterError, match="missing"):
        collect(tmp_path)


# lock points and reduced records

def two_points():
    table = record()
    table["lock_points"] = [lock_point(600e6, duty_point=100e-12), lock_point(300e6, duty_point=40e-12)]
    table["lock_points"][1]["handoff_step"] = 7e-12
    return table


def test_params_take_the_lock_point_of_their_frequency():
    table = two_points()
    assert Params(table, "test").duty_point == pytest.approx(100e-12)
    low = Params(table, "test", 300e6)
    assert (low.fref, low.duty_point, low.handoff_step) == (300e6, pytest.approx(40e-12), pytest.approx(7e-12))
    assert Params(table, "test", 301e6).fref == 300e6
    with pytest.raises(ParameterError, match="no lock point at 450 MHz"):
        Params(table, "test", 450e6)


def test_rest_point_follows_the_lock_point():
    # In lock the high time is T/2 + (duty_point - d_t - handoff_step)/2, and the trim table
    # falls 380 ps/V above vmid: 300 MHz's point wants d_t = 40 - 7 ps, 67 ps under vmid's.
    corners = model.params.by_frequency(two_points(), "test")
    high, _ = analysis.duty_rest(corners[600e6], 6, 300e6)
    low, _ = analysis.duty_rest(corners[300e6], 6, 300e6)
    assert high == pytest.approx(0.6, abs=1e-4)
    assert low == pytest.approx(0.6 + 67e-12 / 380e-12, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_both_orders(order):
    table = two_points()
    corners = dict(list(model.params.by_frequency(table, "test").items())[::order])
    assert [p.fref for p in model.params.bracket(corners, 600e6)] == [600e6]
    assert [p.fref for p in model.params.bracket(corners, 450e6)] == [300e6, 600e6]
    assert [p.fref for p in model.params.bracket(corners, 250e6)] == [300e6]
    assert [p.fref for p in model.params.bracket(corners, 700e6)] == [600e6]


def reduced(search_band=3):
    """The test record with bands 3 and 4 measured whole and every band at vsearch; at vsearch
    (0.75 V) band b reads T - 0.1 ns + 0.4 ns (b - search_band)."""
    table = record()
    table["line"]["delay"] = [row if band in (3, 4) else None for band, row in enumerate(table["line"]["delay"])]
    table["line"]["search"] = {"vctrl": 0.75, "delay": [PERIOD - 0.1e-9 + 0.4e-9 * (band - search_band)
                                                        for band in range(8)]}
    return table


def test_reduced_record_searches_on_its_own_delays():
    corner = Params(reduced(), "test")
    assert corner.bands == (3, 4)
    assert model.search_band(corner, PERIOD) == 3
    # the whole curves alone would keep band 3 too, but the delays at vsearch decide
    assert model.search_band(Params(reduced(search_band=4), "test"), PERIOD) == 4
    assert corner.search_delay(5) == pytest.approx(PERIOD + 0.7e-9)
    assert analysis.lock_vctrl(corner, 3, PERIOD, corner.vmid) is not None


def test_reduced_record_has_no_other_band():
    corner = Params(reduced(), "test")
    with pytest.raises(ParameterError, match="band 2 was not measured"):
        corner.line(2, 0.6)
    with pytest.raises(ParameterError, match="band 6 was not measured"):
        corner.kdl(6, 0.6)


@pytest.mark.parametrize("change, message", [
    (lambda r: r["line"]["search"].__setitem__("vctrl", 0.6), "not at vsearch"),
    (lambda r: r["line"]["search"]["delay"].pop(), "list of 8"),
    (lambda r: r["line"]["search"]["delay"].__setitem__(0, -1e-9), "non-positive"),
])
def test_garbled_search_fails(change, message):
    broken = reduced()
    change(broken)
    with pytest.raises(ParameterError, match=message):
        Params(broken, "test")


def test_reset_holds_preset():
    logic = StartUp()
    assert logic.controls["preset"] and not logic.controls["cp_en"] and not logic.controls["out_en"]
