from pathlib import Path

import numpy as np
import pytest

from measure import (average_power, crossings, decay_agreement_pct, duty_cycles, narrowest_phase, phase_error,
                     pump_rest_error,
                     pulse_widths,
                     read_wrdata, decay_ratio, decay_offset, cycle_drift, tie_pp, worst)

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 600e6
RAMP = 50e-12
PS = 1e-12


def square(period=PERIOD, duty=0.3, cycles=6, start=0.2e-9, step=3e-12):
    """Square wave of 0 to 1.2 V with linear edges, duty measured at 0.6 V."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(cycles):
        rise = start + k * period
        fall = rise + duty * period
        corners_t += [rise, rise + RAMP, fall, fall + RAMP]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    time = np.arange(0, start + cycles * period, step)
    return time, np.interp(time, corners_t, corners_v)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# wrdata reader

def test_read_real_wrdata():
    data = read_wrdata(CASES / "wrdata_small.txt", ["v(a)", "V(B)"])
    assert set(data) == {"time", "v(a)", "V(B)"}
    assert data["time"].size == 78
    assert data["time"][-1] == pytest.approx(2e-9)
    assert data["v(a)"][-1] == pytest.approx(1.2)
    assert data["V(B)"][0] == pytest.approx(0.6)
    rises = crossings(data["time"], data["v(a)"], 0.6, "rise")
    assert rises == pytest.approx([0.125e-9, 1.792e-9], abs=0.01 * PS)


def test_read_all_columns(tmp_path):
    path = write(tmp_path, " time v(x) i(vdd)\n 0 1 -1e-3\n 1e-9 2 -2e-3\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(x)", "i(vdd)"]
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no data"),
    (" time v(a)\n 0 1\n 1e-9 1 2\n", "fields"),
    (" time v(a)\n 0 1\n 1e-9\n", "fields"),
    (" time v(a)\n 0 1\n 1e-9 high\n", "convert"),
    (" time v(a)\n 0 nan\n", "non-finite"),
    (" time v(a)\n 1e-9 1\n 0 1\n", "backwards"),
    (" frequency v(a)\n 0 1\n", "not time"),
])
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_read_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(CASES / "wrdata_small.txt", ["v(a)", "v(c)"])


# edges and duty

def test_crossings():
    time, wave = square()
    rises = crossings(time, wave, 0.6, "rise")
    falls = crossings(time, wave, 0.6, "fall")
    expected = 0.2e-9 + RAMP / 2 + PERIOD * np.arange(6)
    assert rises == pytest.approx(expected, abs=1e-3 * PS)
    assert falls == pytest.approx(expected + 0.3 * PERIOD, abs=1e-3 * PS)


def test_crossings_bad_edge():
    time, wave = square()
    with pytest.raises(ValueError, match="edge"):
        crossings(time, wave, 0.6, "rising")


def test_duty_and_widths():
    time, wave = square(duty=0.3)
    assert duty_cycles(time, wave, 0.6) == pytest.approx([0.3] * 5, abs=1e-6)
    high, low = pulse_widths(time, wave, 0.6)
    assert high == pytest.approx([0.3 * PERIOD] * 5, abs=1e-3 * PS)
    assert low == pytest.approx([0.7 * PERIOD] * 5, abs=1e-3 * PS)

    # starting high must not shift the cycles
    assert duty_cycles(time, 1.2 - wave, 0.6) == pytest.approx([0.7] * 5, abs=1e-6)


def test_duty_too_short():
    time, wave = square(cycles=1)
    with pytest.raises(ValueError, match="two rising"):
        duty_cycles(time, wave, 0.6)
    with pytest.raises(ValueError, match="shape"):
        pulse_widths(time, wave[:-1], 0.6)


# phase error

def test_phase_error_sign():
    ref = 1e-9 + PERIOD * np.arange(10)
    assert phase_error(ref, ref + 37 * PS, PERIOD) == pytest.approx(37 * PS, abs=1e-3 * PS)
    assert phase_error(ref, ref - 37 * PS, PERIOD) == pytest.approx(-37 * PS, abs=1e-3 * PS)


def test_phase_error_pairs_nearest():
    ref = 1e-9 + PERIOD * np.arange(12)
    # unequal offsets in both orders, and spare reference edges at both ends
    fb = ref[2:10] + np.array([30, 44, 44, 30, 30, 44, 44, 30]) * PS
    assert phase_error(ref, fb, PERIOD) == pytest.approx(37 * PS, abs=1e-3 * PS)
    assert phase_error(ref[::-1], fb[::-1], PERIOD) == pytest.approx(37 * PS, abs=1e-3 * PS)
    late = ref[2:10] + 0.4 * PERIOD
    assert phase_error(ref, late, PERIOD) == pytest.approx(0.4 * PERIOD, abs=1e-3 * PS)
    assert phase_error(ref, ref[2:10] - 0.4 * PERIOD, PERIOD) == pytest.approx(-0.4 * PERIOD, abs=1e-3 * PS)


def test_phase_error_bad_edges():
    ref = 1e-9 + PERIOD * np.arange(10)
    fb = ref + 20 * PS
    with pytest.raises(ValueError, match="need 4 pairs"):
        phase_error(ref, fb[:3], PERIOD)
    with pytest.raises(ValueError, match="no feedback edge"):
        phase_error(ref, np.delete(fb, 5), PERIOD)
    with pytest.raises(ValueError, match="half a period"):
        phase_error(np.delete(ref, 5), fb, PERIOD)
    with pytest.raises(ValueError, match="share"):
        phase_error(ref, np.sort(np.append(fb, ref[5] - 30 * PS)), PERIOD)


# jitter

def test_tie_pp():
    pattern = np.tile([6, -6, -6, 6], 5) * PS
    count = np.arange(pattern.size)
    assert tie_pp(1e-9 + count * PERIOD + pattern, PERIOD) == pytest.approx(12 * PS, abs=1e-3 * PS)

    # a frequency offset is fitted out, unless the period is given
    slow = 1e-9 + count * PERIOD * 1.001
    assert tie_pp(slow + pattern) == pytest.approx(12 * PS, abs=1e-3 * PS)
    assert tie_pp(slow, PERIOD) == pytest.approx(19 * 0.001 * PERIOD, abs=1e-3 * PS)


def test_tie_bad_edges():
    edges = 1e-9 + PERIOD * np.arange(10)
    with pytest.raises(ValueError, match="too few"):
        tie_pp(edges[:2])
    with pytest.raises(ValueError, match="stray"):
        tie_pp(np.delete(edges, 4))
    with pytest.raises(ValueError, match="stray"):
        tie_pp(edges[::-1], PERIOD)


# power

def test_average_power_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -1e-3)
    assert average_power(time, current, 1.2, 1e-9, 9e-9) == pytest.approx(1.2e-3, rel=1e-9)


def test_average_power_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert average_power(time, current, 1.2, 0, 4e-9) == pytest.approx(1.2e-3, rel=1e-9)
    assert average_power(time, current, 1.2, 6e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-9)
    # the 0.1 ns step carries a ramp, so the mean over 0 to 10 ns sits 0.01 mA off 2 mA
    assert average_power(time, current, 1.2, 0, 10e-9) == pytest.approx(1.2 * 2.01e-3, rel=1e-9)


def test_average_power_bad_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -1e-3)
    with pytest.raises(ValueError, match="outside"):
        average_power(time, current, 1.2, 1e-9, 11e-9)
    with pytest.raises(ValueError, match="empty"):
        average_power(time, current, 1.2, 5e-9, 5e-9)


# worst case

def test_worst_both_orders():
    for values in ({"typ": 1.0, "slow": 3.0}, {"slow": 3.0, "typ": 1.0}):
        assert worst(values, mode="max") == ("slow", 3.0)
        assert worst(values, mode="min") == ("typ", 1.0)
    records = {"fast": {"duty": 49.0}, "slow": {"duty": 51.5}}
    assert worst(records, key="duty", mode="max") == ("slow", 51.5)
    assert worst(dict(reversed(records.items())), key="duty", mode="min") == ("fast", 49.0)


def test_worst_bad_input():
    with pytest.raises(ValueError, match="mode"):
        worst({"typ": 1.0}, mode="abs")
    with pytest.raises(ValueError, match="no values"):
        worst({})
    with pytest.raises(ValueError, match="NaN"):
        worst({"typ": 1.0, "slow": float("nan")})


# step responses

def geometric(a, step=33 * PS, cycles=40):
    return step * (1 - a) ** np.arange(cycles)


def test_decay_ratio_known_answer():
    assert decay_ratio(geometric(0.1, step=-100 * PS, cycles=30)) == pytest.approx(0.9, abs=1e-6)
    assert decay_ratio(geometric(0.2, step=80 * PS, cycles=30)) == pytest.approx(0.8, abs=1e-6)


def test_decay_offset_known_answer():
    # offsets of either sign, and decays from either side of them
    assert decay_offset(geometric(0.1, -70 * PS, 36) - 27 * PS) == pytest.approx(-27 * PS, abs=0.01 * PS)
    assert decay_offset(geometric(0.05, 60 * PS, 40) + 12 * PS) == pytest.approx(12 * PS, abs=0.01 * PS)
    assert decay_offset(geometric(0.08, 90 * PS, 40) - 30 * PS) == pytest.approx(-30 * PS, abs=0.01 * PS)
    # the offset found lets the decay's own time constant through: half the gain reads twice tau
    slow = decay_agreement_pct(geometric(0.05, -70 * PS, 40) - 20 * PS, geometric(0.1, -70 * PS, 40),
                               decay_offset(geometric(0.05, -70 * PS, 40) - 20 * PS))
    assert slow["tau"] == pytest.approx(-1 / np.log(0.95), rel=1e-3)
    assert slow["error_pct"] > 80


def test_decay_offset_bad_input():
    with pytest.raises(ValueError, match="less than one time constant"):
        decay_offset(geometric(0.02, -70 * PS, 20) - 20 * PS)
    with pytest.raises(ValueError, match="do not decay|no fit"):
        decay_offset(np.linspace(-70, 10, 30) * PS * np.linspace(1, 2, 30))
    with pytest.raises(ValueError, match="every error is zero"):
        decay_offset(np.zeros(30))
    with pytest.raises(ValueError, match="non-finite"):
        decay_offset(np.array([-70, -60, np.nan, -50, -45]) * PS)
    with pytest.raises(ValueError, match="at least 4"):
        decay_offset(np.array([-70, -60]) * PS)


def test_decay_agreement_same_loop():
    found = decay_agreement_pct(geometric(0.1, -100 * PS, 30) - 15 * PS, geometric(0.1, -100 * PS, 30), -15 * PS)
    assert found["tau"] == pytest.approx(-1 / np.log(0.9), rel=1e-4)
    assert found["error_pct"] < 0.1
    # the wrong offset shows in the RMS
    assert decay_agreement_pct(geometric(0.1, -100 * PS, 30) - 15 * PS, geometric(0.1, -100 * PS, 30),
                               0.0)["rms_pct"] > 10


def test_decay_agreement_fails_a_factor_of_two_either_way():
    model = geometric(0.1, -100 * PS, 30)
    faster = decay_agreement_pct(geometric(0.2, -100 * PS, 30) - 15 * PS, model, -15 * PS)
    slower = decay_agreement_pct(geometric(0.05, -100 * PS, 30) - 15 * PS, model, -15 * PS)
    # time constants 4.48 and 19.50 cycles against 9.49
    assert faster["tau_pct"] == pytest.approx(100 * (9.491 - 4.481) / 9.491, abs=0.5)
    assert slower["tau_pct"] == pytest.approx(100 * (19.50 - 9.491) / 9.491, abs=0.5)
    assert faster["error_pct"] > 20 and slower["error_pct"] > 20
    # the same pair the other way round is judged against the other model
    assert decay_agreement_pct(model, geometric(0.2, -100 * PS, 30), 0.0)["tau_pct"] == pytest.approx(
        100 * (9.491 - 4.481) / 4.481, abs=1)


def test_decay_agreement_catches_a_swapped_sign():
    found = decay_agreement_pct(-geometric(0.1, -100 * PS, 30), geometric(0.1, -100 * PS, 30), 0.0)
    assert found["rms_pct"] == pytest.approx(200 * np.sqrt(np.mean(0.81 ** np.arange(30))), rel=1e-3)


@pytest.mark.parametrize("measured, model", [
    (geometric(0.1), geometric(0.1, cycles=39)),
    (geometric(0.1)[:3], geometric(0.1)[:3]),
    (np.append(geometric(0.1)[:-1], np.nan), geometric(0.1)),
    (np.full(30, 5 * PS), geometric(0.1, cycles=30)),
    (PS * 1.05 ** np.arange(30), geometric(0.1, cycles=30)),
    (geometric(0.1, cycles=30), np.zeros(30)),
])
def test_decay_agreement_bad_input(measured, model):
    with pytest.raises(ValueError):
        decay_agreement_pct(measured, model, 0.0)


# narrowest phase

def constant(period):
    return lambda times: np.full(np.shape(times), period)


def test_narrowest_phase_both_orders():
    for duty in (0.3, 0.7):
        time, values = square(duty=duty)
        assert narrowest_phase(time, values, 0.6, constant(PERIOD)) == pytest.approx(0.3, abs=0.002)


def test_narrowest_phase_uses_period_in_force():
    time, values = square(duty=0.45)
    # a period 10% shorter from the third edge on makes those phases 10% wider in share
    later = 0.2e-9 + 2.5 * PERIOD

    def period_at(times):
        return np.where(np.asarray(times) < later, PERIOD, 0.9 * PERIOD)

    assert narrowest_phase(time, values, 0.6, period_at) == pytest.approx(0.45, abs=0.002)
    assert narrowest_phase(time, values, 0.6, constant(2 * PERIOD)) == pytest.approx(0.225, abs=0.002)


def test_narrowest_phase_too_short():
    time, values = square(cycles=1)
    with pytest.raises(ValueError):
        narrowest_phase(time, values, 0.6, constant(PERIOD))


# drift of a slow node and the duty pump's remaining error

def rippled(drift, cycles=12, start=1e-9, period=PERIOD):
    """A node that moves drift a cycle, with a ripple of 5 mV a cycle on it."""
    time = np.arange(0, start + (cycles + 1) * period, 2 * PS)
    phase = (time - start) / period
    return time, 0.6 + drift * phase + 5e-3 * np.sin(2 * np.pi * phase) ** 3


@pytest.mark.parametrize("drift", [0.6e-3, -0.43e-3, 0.0])
def test_cycle_drift_known_answer(drift):
    time, values = rippled(drift)
    edges = 1e-9 + 0.3 * PERIOD + PERIOD * np.arange(11)
    assert cycle_drift(time, values, edges) == pytest.approx(drift, abs=1e-7)
    # cycles at another phase, and a period twice as long, give the same drift a cycle
    assert cycle_drift(time, values, edges + 0.45 * PERIOD) == pytest.approx(drift, abs=1e-7)
    time, values = rippled(drift, period=2 * PERIOD)
    assert cycle_drift(time, values, 1e-9 + 2 * PERIOD * np.arange(11)) == pytest.approx(drift, abs=1e-7)


def test_cycle_drift_ignores_a_spike_that_wanders():
    time, values = rippled(0.2e-3)
    edges = 1e-9 + PERIOD * np.arange(11)
    # a 20 mV, 30 ps spike near each cycle's start that lands on the edge in every other cycle
    for cycle, edge in enumerate(edges[:-1]):
        start = edge - (10 * PS if cycle % 2 == 0 else -40 * PS)
        spike = (time >= start) & (time < start + 30 * PS)
        values[spike] += 20e-3
    assert cycle_drift(time, values, edges) == pytest.approx(0.2e-3, abs=2e-6)


def test_cycle_drift_bad_input():
    time, values = rippled(1e-3)
    with pytest.raises(ValueError, match="three cycles"):
        cycle_drift(time, values, [1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError, match="rise"):
        cycle_drift(time, values, [1e-9, 3e-9, 2e-9, 4e-9])
    with pytest.raises(ValueError, match="outside"):
        cycle_drift(time, values, 1e-9 + PERIOD * np.arange(20))
    with pytest.raises(ValueError, match="shape"):
        cycle_drift(time, values[:-1], [1e-9, 2e-9, 3e-9, 4e-9])


def test_pump_rest_error_known_answer():
    # 0.6 mV a cycle on 77 fF is 46 aC, over 7.2 uA of source and sink: 6.4 ps short of rest
    assert pump_rest_error(0.6e-3, 77e-15, 3.6e-6, 3.6e-6) == pytest.approx(-6.417 * PS, abs=0.01 * PS)
    assert pump_rest_error(-0.6e-3, 77e-15, 3.6e-6, 3.6e-6) == pytest.approx(6.417 * PS, abs=0.01 * PS)
    # twice the capacitance is twice the error; unequal currents count by their sum, in both orders
    assert pump_rest_error(0.6e-3, 154e-15, 3.6e-6, 3.6e-6) == pytest.approx(-12.83 * PS, abs=0.01 * PS)
    assert pump_rest_error(0.6e-3, 77e-15, 2e-6, 5.2e-6) == pump_rest_error(0.6e-3, 77e-15, 5.2e-6, 2e-6)


@pytest.mark.parametrize("values", [(float("nan"), 77e-15, 3.6e-6, 3.6e-6), (1e-3, 0.0, 3.6e-6, 3.6e-6),
                                    (1e-3, 77e-15, -3.6e-6, 3.6e-6), (1e-3, 77e-15, 3.6e-6, float("inf"))])
def test_pump_rest_error_bad_input(values):
    with pytest.raises(ValueError):
        pump_rest_error(*values)
