import numpy as np
import pytest

import line

PS = 1e-12
NS = 1e-9
VDD = 1.2


def linear_curves(bands=3, top=1.0 * NS, slope=2.0 * NS, step=0.5 * NS):
    """T(v) = top + b step + slope (0.85 - v): falls with vctrl, slower with band."""
    points = line.vctrl_points(VDD)
    return points, [line.tuning(points, top + band * step + slope * (points[-1] - points)) for band in range(bands)]


# shrink of each band end

def test_shrink_floor_and_move():
    assert line.shrink(30 * PS) == pytest.approx(60 * PS)
    assert line.shrink(70 * PS) == pytest.approx(90 * PS)
    assert line.shrink(-70 * PS) == pytest.approx(90 * PS)


# band plan from raw ranges

def test_locked_interval_joins_overlapping_bands():
    ranges = [(1.0 * NS, 2.0 * NS), (1.8 * NS, 3.0 * NS), (2.8 * NS, 4.0 * NS)]
    low, high = line.locked_interval(ranges, 60 * PS)
    assert low == pytest.approx(1.06 * NS)
    assert high == pytest.approx(3.94 * NS)


def test_locked_interval_stops_at_a_gap():
    # the second band starts after the shrunk end of the first
    ranges = [(1.0 * NS, 2.0 * NS), (1.95 * NS, 3.0 * NS)]
    low, high = line.locked_interval(ranges, 60 * PS)
    assert high == pytest.approx(1.94 * NS)


def test_locked_interval_needs_a_band():
    with pytest.raises(ValueError):
        line.locked_interval([(1.0 * NS, 1.1 * NS)], 60 * PS)


def test_least_overlap_both_orders():
    # 50% of the first pair, 0.1 of 1.1 of the second
    bands = [(1.0, 2.0), (1.5, 3.0), (2.9, 4.0)]
    assert line.least_overlap(bands) == pytest.approx(100 * 0.1 / 1.1)
    assert line.least_overlap(bands[::-1]) == pytest.approx(100 * 0.1 / 1.1)
    assert line.least_overlap([(1.0, 2.0), (1.9, 3.0), (2.0, 4.0)]) == pytest.approx(10.0)


def test_least_overlap_of_apart_bands_is_zero():
    assert line.least_overlap([(1.0, 2.0), (2.5, 3.0)]) == 0


def test_least_overlap_rejects_an_empty_band():
    with pytest.raises(ValueError):
        line.least_overlap([(1.0, 1.0), (1.0, 2.0)])


# tuning curves

def test_tuning_rejects_a_rising_curve():
    points = line.vctrl_points(VDD)
    with pytest.raises(ValueError):
        line.tuning(points, 1 * NS + points * NS)


def test_tuning_rejects_too_few_points():
    with pytest.raises(ValueError):
        line.tuning([0.35, 0.85], [2 * NS, 1 * NS])


def test_kdl_of_a_line_is_its_slope():
    points, curves = linear_curves()
    assert line.kdl(curves[0], 0.6) == pytest.approx(2.0 * NS)
    assert line.kdl_ratio(curves[0], 0.4, 0.8) == pytest.approx(1.0)


def test_kdl_ratio_of_a_parabola():
    points = line.vctrl_points(VDD)
    # T = (1.2 - v)^2 ns: slope 2 (1.2 - v), 1.7 at 0.35 V and 0.7 at 0.85 V
    curve = line.tuning(points, (1.2 - points) ** 2 * NS)
    assert line.kdl_ratio(curve, 0.35, 0.85) == pytest.approx(1.7 / 0.7, rel=1e-3)


# band search and lock points

def test_search_keeps_the_slowest_band_below_the_period():
    points, curves = linear_curves()
    # at vsearch = 0.75 V the bands give 1.2, 1.7 and 2.2 ns
    assert line.search_band(curves, 0.75, 1.8 * NS) == 1
    assert line.search_band(curves, 0.75, 1.6 * NS) == 0
    assert line.search_band(curves, 0.75, 3.0 * NS) == 2
    assert line.search_band(curves, 0.75, 1.1 * NS) is None


def test_lock_vctrl_known_answer():
    points, curves = linear_curves()
    # band 1: 1.5 ns + 2 ns/V (0.85 - v) = 1.8 ns at v = 0.7 V
    assert line.lock_vctrl(curves[1], 1.8 * NS, 0.35, 0.85) == pytest.approx(0.7)
    assert line.lock_vctrl(curves[1], 1.4 * NS, 0.35, 0.85) is None


def test_lock_points_follow_the_search_and_the_trim_shift():
    points, curves = linear_curves()
    found, missed = line.lock_points(curves, (0.35, 0.85), 0.75, (0.0, 100 * PS), [1 / (1.8 * NS)])
    assert missed == []
    by_shift = {shift: (band, vctrl) for _, band, vctrl, shift in found}
    assert by_shift[0.0][0] == 1
    assert by_shift[0.0][1] == pytest.approx(0.7)
    # a slower trimmed cell needs a faster line, so vctrl rises
    assert by_shift[100 * PS][1] == pytest.approx(0.75)


def test_lock_points_report_a_band_that_cannot_absorb_the_trim():
    points, curves = linear_curves()
    # band 0 is chosen for 1.25 ns and meets it at 0.725 V; a 300 ps slower cell needs 0.875 V
    found, missed = line.lock_points(curves, (0.35, 0.85), 0.75, (0.0, 300 * PS), [1 / (1.25 * NS)])
    assert [shift for _, _, shift in missed] == [300 * PS]
    assert len(found) == 1


def test_lock_points_miss_a_period_shorter_than_every_band():
    points, curves = linear_curves()
    found, missed = line.lock_points(curves, (0.35, 0.85), 0.75, (0.0,), [1 / (1.1 * NS)])
    assert found == [] and missed[0][1] is None


# line delay from waveforms

def edges_file(tmp_path, delay, band=0, points=line.POINTS, swap=False, settling=0.0):
    """Input and feedback edges on the bench's own schedule, the feedback a fixed delay later,
    and settling later on every edge of a point but its last."""
    starts, periods, counts = line.schedule(band, "slow")
    launches = [start + (edge + 0.1) * period for start, period, count in zip(starts[:points], periods[:points], counts)
                for edge in range(count)]
    lates = [settling * (edge < count - 1) for count in counts[:points] for edge in range(count)]
    stop = starts[-1] + counts[-1] * periods[-1] + periods[-1]
    time = np.arange(0, stop, 5 * PS)

    def square(offsets):
        corners_t, corners_v = [0.0], [0.0]
        for rise, offset in zip(launches, offsets):
            corners_t += [rise + offset, rise + offset + 20 * PS, rise + offset + 0.5 * NS, rise + offset + 0.5 * NS + 20 * PS]
            corners_v += [0.0, VDD, VDD, 0.0]
        return np.interp(time, corners_t, corners_v)

    launch = square([0.0] * len(launches))
    feedback = square([delay + late for late in lates])
    if swap:
        launch, feedback = feedback, launch
    path = tmp_path / "band.dat"
    rows = "\n".join(f"{t:.6e} {a:.4f} {b:.4f}" for t, a, b in zip(time, launch, feedback))
    path.write_text("time v(line_g) v(p8r)\n" + rows + "\n")
    return path


def test_schedule_shortens_the_period_up_the_window():
    starts, periods, counts = line.schedule(3, "slow")
    assert list(counts) == list(line.EDGES)
    assert periods[0] == pytest.approx(line.input_period(3, "slow"))
    assert periods[-1] == pytest.approx(line.TOP_PERIOD * periods[0])
    assert np.all(np.diff(starts) > 0)
    assert starts[1] == pytest.approx(counts[0] * periods[0])


def test_schedule_scales_with_corner_and_knows_no_other():
    assert line.input_period(2, "fast") == pytest.approx(0.55 * line.input_period(2, "slow"))
    with pytest.raises(ValueError):
        line.input_period(2, "tt")


def test_chain_delays_known_answer(tmp_path):
    delays = line.chain_delays(edges_file(tmp_path, 1.3 * NS), 0, VDD, "slow")
    assert delays.shape == (line.POINTS,)
    assert np.allclose(delays, 1.3 * NS, atol=6 * PS)


def test_chain_delays_take_the_last_edge(tmp_path):
    # the first edges of each point run 40 ps slow, as the mirrors settle
    delays = line.chain_delays(edges_file(tmp_path, 1.3 * NS, settling=40 * PS), 0, VDD, "slow")
    assert np.allclose(delays, 1.3 * NS, atol=6 * PS)


def test_chain_delays_unsettled_point_fails(tmp_path):
    with pytest.raises(ValueError, match="not settled"):
        line.chain_delays(edges_file(tmp_path, 1.3 * NS, settling=0.3 * NS), 0, VDD, "slow")


def test_chain_delays_swapped_signals_fail(tmp_path):
    with pytest.raises(ValueError):
        line.chain_delays(edges_file(tmp_path, 1.3 * NS, swap=True), 0, VDD, "slow")


def test_chain_delays_missing_edges_fail(tmp_path):
    with pytest.raises(ValueError):
        line.chain_delays(edges_file(tmp_path, 1.3 * NS, points=line.POINTS - 1), 0, VDD, "slow")


def test_chain_delays_garbled_file_fails(tmp_path):
    path = tmp_path / "band.dat"
    path.write_text("time v(line_g)\n1e-9 0.1\n")
    with pytest.raises(ValueError):
        line.chain_delays(path, 0, VDD, "slow")


# figures of the band plan

def test_band_rows_known_answer():
    points, curves = linear_curves(bands=8)
    delays = np.array([curve(points) for curve in curves])
    slews = {"up": np.full(8, 1e7), "down": np.full(8, 1.5e7)}
    rows, missed = line.band_rows(points, delays, curves, slews, 0.75, 0.85, 30 * PS)
    figures = {name: value for name, value, _ in rows}
    # band 0 runs 1.0 to 2.0 ns and band 7 4.5 to 5.5 ns; bands overlap by half
    assert figures["fmax_mhz"] == pytest.approx(1e3 / 1.06)
    assert figures["fmin_mhz"] == pytest.approx(1e3 / 5.44)
    assert figures["overlap_pct"] == pytest.approx(50)
    assert figures["gain_min"] == pytest.approx(2e-9 * 1e7)
    assert figures["gain_max"] == pytest.approx(2e-9 * 1.5e7)
    assert figures["step_b1"] == pytest.approx(1.7 / 1.2)
    assert figures["search_misses"] == len(missed)


def test_band_rows_with_no_lock_point_fail():
    points, curves = linear_curves(bands=8, top=4 * NS)
    delays = np.array([curve(points) for curve in curves])
    slews = {"up": np.full(8, 1e7), "down": np.full(8, 1e7)}
    with pytest.raises(ValueError):
        line.band_rows(points, delays, curves, slews, 0.75, 0.85, 0.0)


def test_chain_delays_read_another_arrival(tmp_path):
    path = edges_file(tmp_path, 1.1 * NS)
    path.write_text(path.read_text().replace("v(p8r)", "v(tc)", 1))
    delays = line.chain_delays(path, 0, VDD, "slow", arrival="v(tc)")
    assert np.allclose(delays, 1.1 * NS, atol=6 * PS)
    # the default arrival is the replica's set pulse, which this file lacks
    with pytest.raises(ValueError):
        line.chain_delays(path, 0, VDD, "slow")
