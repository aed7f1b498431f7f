import numpy as np
import pytest

from runner import BenchError
from measure import read_wrdata
from paths import SIGNALS, path_delays

VDD = 1.2
PS = 1e-12
PERIOD = 3e-9
RAMP = 40e-12


def pulses(rises, width, step=2e-12, stop=12e-9):
    """0 to VDD pulses of the given width with linear edges, timed at VDD/2."""
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        fall = rise + width
        corners_t += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0, stop, step)
    return time, np.interp(time, corners_t, corners_v)


def waves(g=30 * PS, q=150 * PS, p=200 * PS):
    """Three line cycles: clk_corr set by the second trimmed-cell edge, reset by the third tap 4 edge."""
    receiver = [0.2e-9 + k * PERIOD for k in range(4)]
    gate = [t + g for t in receiver[1:]]
    tap = [t + 500 * PS for t in gate]
    trimmed = [t + 1100 * PS for t in gate]
    time, rxo = pulses(receiver, 0.6e-9)
    wave = {"time": time, "v(rxo)": rxo}
    wave["v(line_g)"] = pulses(gate, 0.6e-9)[1]
    wave["v(t4)"] = pulses(tap, 0.6e-9)[1]
    wave["v(tc)"] = pulses(trimmed, 0.6e-9)[1]
    set_at = trimmed[1] + p
    wave["v(clk_corr)"] = pulses([set_at], tap[2] + q - set_at)[1]
    return wave


def test_known_answer():
    found = path_delays(waves(), VDD)
    assert found["g"] == pytest.approx(30 * PS, abs=1 * PS)
    assert found["q"] == pytest.approx(150 * PS, abs=1 * PS)
    assert found["p"] == pytest.approx(200 * PS, abs=1 * PS)
    assert found["duty_point"] == pytest.approx(30 * PS + 300 * PS - 200 * PS, abs=2 * PS)


def test_p_and_q_kept_apart():
    found = path_delays(waves(q=220 * PS, p=90 * PS), VDD)
    assert found["q"] == pytest.approx(220 * PS, abs=1 * PS)
    assert found["p"] == pytest.approx(90 * PS, abs=1 * PS)


def test_inverted_output_fails():
    wave = waves()
    wave["v(clk_corr)"] = VDD - wave["v(clk_corr)"]
    with pytest.raises(BenchError):
        path_delays(wave, VDD)


def test_missing_signal_fails():
    wave = waves()
    del wave["v(t4)"]
    with pytest.raises(BenchError, match="t4"):
        path_delays(wave, VDD)


def test_stuck_gate_fails():
    wave = waves()
    wave["v(line_g)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="line_g"):
        path_delays(wave, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "paths.txt"
    path.write_text("time " + " ".join(SIGNALS) + "\n0 0 0 0 0\n1e-9 0 0 x 0 0\n")
    with pytest.raises(ValueError):
        read_wrdata(path, SIGNALS)


def test_narrowest_phase_high_or_low():
    from htd import narrowest_phase

    rises = [0.2e-9 + k * PERIOD for k in range(5)]
    for high, narrowest in ((0.45, 0.45), (0.58, 0.42)):
        time, corr = pulses(rises, high * PERIOD)
        found = narrowest_phase(time, corr, VDD, rises[1], rises[4], PERIOD)
        assert found == pytest.approx(narrowest, abs=0.005)


def test_narrowest_phase_only_inside_the_window():
    from htd import narrowest_phase

    rises = [0.2e-9 + k * PERIOD for k in range(5)]
    time, corr = pulses(rises, 0.5 * PERIOD)
    # a 0.1 T runt before the window is left out, inside it is found
    runt = pulses([rises[0] + 0.7 * PERIOD], 0.1 * PERIOD)[1]
    corr = np.maximum(corr, runt)
    assert narrowest_phase(time, corr, VDD, rises[2], rises[4], PERIOD) == pytest.approx(0.5, abs=0.005)
    assert narrowest_phase(time, corr, VDD, rises[0], rises[4], PERIOD) == pytest.approx(0.1, abs=0.005)


def test_narrowest_phase_without_edges_fails():
    from htd import narrowest_phase

    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(BenchError):
        narrowest_phase(time, np.zeros_like(time), VDD, 0, 10e-9, PERIOD)


def test_reference_cases_in_time_order():
    from htd import PARKS, reference_pwl

    points, windows, stop = reference_pwl(VDD, PERIOD)
    times = [time for time, _ in points]
    assert np.all(np.diff(times) > 0)
    assert [name for name, _, _ in windows] == [f"park{round(park * 100)}" for park in PARKS] + ["runt"]
    assert stop >= windows[-1][2] > windows[0][1]


# wire loads read from the SPICE levels

def levels(tmp_path, core, cell):
    (tmp_path / "core.sp").write_text(core)
    (tmp_path / "cell.sp").write_text(cell)
    return (tmp_path / "core.sp", tmp_path / "cell.sp")


def test_wire_lines_known_answer(tmp_path):
    from paths import wire_lines
    found = wire_lines(("clk_corr", "p4", "f"), {"force": "f"}, levels(
        tmp_path, "* core\nCwcorr clk_corr vss 15f\nCwvctrl vctrl vss 40f\nxa a b c\n",
        "Rwp4 t4 p4 10\nCwp4 p4 vss 3.5f\nCwforce force vss 9f * route\n"))
    assert found == ["Cwcorr_core clk_corr 0 15f", "Rwp4_cell t4 p4 10", "Cwp4_cell p4 0 3.5f", "Cwforce_cell f 0 9f"]


def test_unreadable_wire_load_fails(tmp_path):
    from paths import wire_lines
    with pytest.raises(BenchError, match="can't read"):
        wire_lines(("clk_corr",), levels=levels(tmp_path, "Cwcorr clk_corr vss {load}\n", ""))
    with pytest.raises(BenchError, match="can't be read"):
        wire_lines(("clk_corr",), levels=(tmp_path / "none.sp",))


def test_decks_carry_the_core_loads():
    from blocks import wire_load
    from paths import front_lines, pwcl_lines

    def total(lines, net):
        values = [line.split()[3] for line in lines if line.startswith("Cw") and line.split()[1] == net]
        return sum(float(value.rstrip("f")) * 1e-15 for value in values)

    deck = front_lines(VDD, "0") + pwcl_lines()
    # every route on these nets of dll_core and pwcl, once
    for net in ("rxo", "ref_g", "fb_g", "line_g", "t4", "tc", "tr", "p8", "p8r", "clk_corr", "fb_rep", "fbm"):
        assert total(deck, net) == pytest.approx(wire_load(net), abs=1e-18), net
    assert total(deck, "fb_rep") > 0
    assert total(deck, "force") == pytest.approx(wire_load("force"))


def test_line_halves_known_answer():
    from paths import line_halves
    wave = waves()
    # the fixture's taps come 500 ps after line_g; tap 8 another 620 ps on
    gate = [0.2e-9 + k * PERIOD + 30 * PS for k in range(1, 4)]
    wave["v(t8)"] = pulses([t + 1120 * PS for t in gate], 0.6e-9)[1]
    first, second = line_halves(wave, VDD)
    assert first == pytest.approx(500 * PS, abs=1 * PS)
    assert second == pytest.approx(620 * PS, abs=1 * PS)


def test_line_halves_need_tap_8_after_tap_4():
    from paths import line_halves
    wave = waves()
    with pytest.raises(BenchError, match="t8"):
        line_halves(wave, VDD)
    wave["v(t8)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="tap 8"):
        line_halves(wave, VDD)
