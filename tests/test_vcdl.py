import numpy as np
import pytest

import vcdl
from runner import BenchError

PS = 1e-12
NS = 1e-9
VDD = 1.2
RAMP = 50 * PS
HALF = 5 * NS


def square(edges, stop):
    """Piecewise-linear logic signal from 0 V with its mid-level crossings at the given times."""
    times, values, level = [0.0], [0.0], 0.0
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, VDD - level]
        level = VDD - level
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def line_trace(rise_delays, fall_delays, half=HALF):
    """Input pulses at a fixed half period, and the output each input edge makes after its
    delay, pulse by pulse."""
    launches = 1 * NS + half * np.arange(2 * len(rise_delays))
    arrivals = []
    for pulse, (rise, fall) in enumerate(zip(rise_delays, fall_delays)):
        arrivals += [launches[2 * pulse] + rise, launches[2 * pulse + 1] + fall]
    stop = launches[-1] + 2 * half
    grid = np.union1d(*(square(edges, stop)[0] for edges in (launches, arrivals)))
    launch = np.interp(grid, *square(launches, stop))
    arrival = np.interp(grid, *square(arrivals, stop))
    return grid, launch, arrival


def measured(rise_delays, fall_delays, half=HALF):
    edges = vcdl.edge_delays(*line_trace(rise_delays, fall_delays, half), VDD / 2)
    return vcdl.point_delays(edges, half)


# stage delay from the line's edges

def test_both_edges_averaged_over_eight_stages():
    # bottom of the window: 2.0 ns up, 1.2 ns down; top: 0.9 and 0.7 ns
    bottom, top = measured([2.0 * NS] * 3 + [0.9 * NS] * 3, [1.2 * NS] * 3 + [0.7 * NS] * 3)
    assert bottom[0] == pytest.approx(200 * PS, abs=0.01 * PS)
    assert bottom[1:] == pytest.approx((2.0 * NS, 1.2 * NS), abs=0.01 * PS)
    assert top[0] == pytest.approx(100 * PS, abs=0.01 * PS)
    assert top[1:] == pytest.approx((0.9 * NS, 0.7 * NS), abs=0.01 * PS)


def test_first_pulse_of_each_point_is_not_timed():
    bottom, top = measured([3.0 * NS, 2.0 * NS, 2.0 * NS, 1.5 * NS, 0.8 * NS, 0.8 * NS], [1.6 * NS] * 6)
    assert bottom[0] == pytest.approx(225 * PS, abs=0.01 * PS)
    assert top[0] == pytest.approx(150 * PS, abs=0.01 * PS)


def test_unsettled_line_fails():
    with pytest.raises(ValueError, match="settled"):
        measured([2.0 * NS, 2.0 * NS, 2.2 * NS, 1.0 * NS, 1.0 * NS, 1.0 * NS], [1.0 * NS] * 6)


def test_line_with_no_rest_fails():
    with pytest.raises(ValueError, match="no rest"):
        measured([4.5 * NS] * 6, [1.0 * NS] * 6)


def test_missing_output_edge_fails():
    time_s, launch, arrival = line_trace([2.0 * NS] * 6, [1.0 * NS] * 6)
    arrival[time_s > 40 * NS] = VDD
    with pytest.raises(ValueError, match="edges at the line output"):
        vcdl.edge_delays(time_s, launch, arrival, VDD / 2)


def test_output_stuck_low_fails():
    time_s, launch, _ = line_trace([2.0 * NS] * 6, [1.0 * NS] * 6)
    with pytest.raises(ValueError):
        vcdl.edge_delays(time_s, launch, np.zeros_like(time_s), VDD / 2)


def test_short_run_fails():
    with pytest.raises(ValueError, match="expected 12"):
        measured([2.0 * NS] * 5, [1.0 * NS] * 5)


# share of the span that the bands cover

def test_cover_with_a_gap_in_both_orders():
    ranges = [(150 * PS, 250 * PS), (300 * PS, 450 * PS)]
    expected = 100 * (42 + 117) / 209
    assert vcdl.cover_pct(ranges) == pytest.approx(expected)
    assert vcdl.cover_pct(ranges[::-1]) == pytest.approx(expected)


def test_overlapping_bands_count_once():
    ranges = [(90 * PS, 190 * PS), (140 * PS, 300 * PS), (190 * PS, 410 * PS), (240 * PS, 530 * PS)]
    assert vcdl.cover_pct(ranges) == pytest.approx(100)
    assert vcdl.cover_pct([(200 * PS, 300 * PS), (250 * PS, 290 * PS)]) == pytest.approx(100 * 92 / 209)


def test_bands_outside_the_span_cover_nothing():
    assert vcdl.cover_pct([(90 * PS, 200 * PS), (420 * PS, 900 * PS)]) == 0


@pytest.mark.parametrize("ranges", [[], [(300 * PS, 200 * PS)], [(np.nan, 300 * PS)], [(200 * PS, np.inf)]])
def test_bad_ranges_fail(ranges):
    with pytest.raises(ValueError):
        vcdl.cover_pct(ranges)


# deck and retry

def test_deck_wires_ports_by_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vcdl VDD vss in t4 t8 tc tr vctrl vc1 b2 b1 b0\n.ends vcdl\n")
    env = {"netlist": str(netlist), "header": "header.spice", "vdd": "1.14"}
    text = vcdl.deck_text(env, 5, HALF, "band5.txt")
    assert "xline vdd 0 in t4 t8 tc tr vctrl vc1 vdd 0 vdd vcdl" in text
    assert ".subckt sg13g2_buf_1" in text
    assert "pwl(0 0.3500" in text and "0.7900)" in text


def test_deck_refuses_other_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vcdl in t4 t8 tc vctrl vc1 b0 b1 b2 vdd vss\n.ends vcdl\n")
    with pytest.raises(BenchError):
        vcdl.deck_text({"netlist": str(netlist), "header": "h", "vdd": "1.2"}, 0, HALF, "band0.txt")


def test_slow_band_runs_again_at_twice_the_period(monkeypatch):
    halves = []

    def run_band(env, band, half, name):
        halves.append(half)
        if len(halves) == 1:
            raise ValueError("no rest")
        return {"top": (1.0, 0, 0), "bottom": (2.0, 0, 0)}

    monkeypatch.setattr(vcdl, "run_band", run_band)
    assert vcdl.measure_band({}, 3)["bottom"][0] == 2.0
    assert halves == [vcdl.half_period(3), 2 * vcdl.half_period(3)]


def test_band_failing_twice_fails(monkeypatch):
    def run_band(env, band, half, name):
        raise ValueError("no rest")

    monkeypatch.setattr(vcdl, "run_band", run_band)
    with pytest.raises(BenchError, match="band 3"):
        vcdl.measure_band({}, 3)
