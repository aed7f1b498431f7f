import numpy as np
import pytest

from runner import BenchError
from tcell import edge_delays, trim_curve, trim_figures, window

PS = 1e-12
VDD = 1.2
VC1 = [0.35, 0.475, 0.6, 0.725, 0.85]
DELAY = [200 * PS, 160 * PS, 120 * PS, 100 * PS, 84 * PS]


# figures from a curve

def test_known_answer():
    figures = trim_figures(VC1, DELAY, VDD, 110 * PS)
    assert figures["range_min"] == pytest.approx(84 * PS)
    assert figures["range_max"] == pytest.approx(200 * PS)
    assert figures["vmid"] == pytest.approx(120 * PS)
    assert figures["move"] == pytest.approx(-10 * PS)
    # halfway from 120 ps at 0.6 V to 100 ps at 0.725 V
    assert figures["vc1_duty"] == pytest.approx(0.6625)
    assert figures["margin_low_pct"] == pytest.approx(100 * 26 / 110)
    assert figures["margin_high_pct"] == pytest.approx(100 * 90 / 110)
    # 20 ps over 0.125 V
    assert figures["gain"] == pytest.approx(160 * PS)


def test_gain_at_a_measured_point():
    assert trim_figures(VC1, DELAY, VDD, 160 * PS)["gain"] == pytest.approx(320 * PS)
    assert trim_figures(VC1, DELAY, VDD, 84 * PS)["gain"] == pytest.approx(128 * PS)


def test_move_sign_follows_the_duty_point():
    assert trim_figures(VC1, DELAY, VDD, 150 * PS)["move"] == pytest.approx(30 * PS)
    assert trim_figures(VC1, DELAY, VDD, 90 * PS)["move"] == pytest.approx(-30 * PS)


def test_points_in_either_order():
    forward = trim_figures(VC1, DELAY, VDD, 110 * PS)
    backward = trim_figures(VC1[::-1], DELAY[::-1], VDD, 110 * PS)
    assert backward == pytest.approx(forward)
    assert backward["range_min"] == pytest.approx(84 * PS)
    assert backward["range_max"] == pytest.approx(200 * PS)


def test_duty_point_outside_the_range():
    figures = trim_figures(VC1, DELAY, VDD, 250 * PS)
    assert np.isnan(figures["vc1_duty"])
    assert np.isnan(figures["gain"])
    assert figures["margin_high_pct"] == pytest.approx(-20)


@pytest.mark.parametrize("vc1, delay", [
    (VC1, DELAY[:-1]),
    (VC1[:2], DELAY[:2]),
    (VC1, DELAY[::-1]),
    (VC1, [200 * PS, 160 * PS, 160 * PS, 100 * PS, 84 * PS]),
    (VC1, [200 * PS, 160 * PS, float("nan"), 100 * PS, 84 * PS]),
    (VC1, [200 * PS, 160 * PS, -1 * PS, -2 * PS, -3 * PS]),
    ([0.35, 0.45, 0.55, 0.7, 0.85], DELAY),
    ([0.35, 0.6, 0.6, 0.7, 0.85], DELAY),
])
def test_garbled_curve_fails(vc1, delay):
    with pytest.raises(ValueError):
        trim_figures(vc1, delay, VDD, 110 * PS)


def test_window_has_vmid():
    points = window(1.14)
    assert points[0] == pytest.approx(0.35)
    assert points[-1] == pytest.approx(0.79)
    assert points[len(points) // 2] == pytest.approx(0.57)


# edge delays from waveforms

def ramp_wave(t8_rise, t8_fall, out_rise, out_fall, step=1 * PS):
    time = np.arange(0, 12e-9, step)

    def pulse(rise, fall):
        corners = [0, rise - 50 * PS, rise + 50 * PS, fall - 50 * PS, fall + 50 * PS, 12e-9]
        return np.interp(time, corners, [0, 0, VDD, VDD, 0, 0])

    # two earlier cycles, so the timed edge is the third
    shifts = (0, 3e-9, 6e-9)
    return {
        "time": time,
        "v(t8)": sum(pulse(t8_rise - shift, t8_fall - shift) for shift in shifts),
        "v(tc)": sum(pulse(out_rise - shift, out_fall - shift) for shift in shifts),
    }


def test_edge_delays_known_answer():
    wave = ramp_wave(6.2e-9, 7.7e-9, 6.33e-9, 7.86e-9)
    rise, fall = edge_delays(wave, VDD)
    assert rise == pytest.approx(130 * PS, abs=0.1 * PS)
    assert fall == pytest.approx(160 * PS, abs=0.1 * PS)


def test_swallowed_pulse_fails():
    wave = ramp_wave(6.2e-9, 7.7e-9, 7.8e-9, 7.9e-9)
    with pytest.raises(BenchError):
        edge_delays(wave, VDD)


def test_too_few_edges_fails():
    wave = ramp_wave(6.2e-9, 7.7e-9, 6.33e-9, 7.86e-9)
    with pytest.raises(BenchError):
        edge_delays(wave, VDD, timed_edge=5)


def test_missing_output_fails():
    wave = ramp_wave(6.2e-9, 7.7e-9, 6.33e-9, 7.86e-9)
    wave["v(tc)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        edge_delays(wave, VDD)


def test_curve_needs_an_environment(tmp_path):
    with pytest.raises(BenchError):
        trim_curve({"vdd": "1.2"}, tmp_path, VC1)
