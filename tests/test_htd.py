import pytest

import htd
import line
from runner import BenchError

VDD = 1.2
NS = 1e-9
VSEARCH = 0.72


def fake_bands(monkeypatch, tops):
    """Band b's delay falls linearly from tops[b] at the bottom of the window to half of it at
    the top; records which bands were measured."""
    points = line.vctrl_points(VDD)
    measured = []

    def measure_band(env, folder, band, vmid, loads, arrival):
        measured.append(band)
        top = tops[band]
        return top - 0.5 * top * (points - points[0]) / (points[-1] - points[0])

    monkeypatch.setattr(htd, "measure_band", measure_band)
    return measured


def lock(monkeypatch, tops, frequency=600e6, first=1):
    monkeypatch.setitem(htd.FIRST_BAND, frequency, first)
    measured = fake_bands(monkeypatch, tops)
    band, vctrl = htd.lock_point({"vdd": str(VDD)}, ".", frequency, {}, {}, 0.2 * NS, VSEARCH)
    return band, vctrl, measured


def test_lock_point_takes_the_slowest_band_below_vsearch(monkeypatch):
    # target 1.467 ns: band 1 locks at about 0.59 V, band 2 at about 0.79 V (above vsearch)
    tops = [1.6 * NS, 2.0 * NS, 2.4 * NS, 2.8 * NS, 3.2 * NS, 3.6 * NS, 4.0 * NS, 4.4 * NS]
    band, vctrl, measured = lock(monkeypatch, tops)
    assert band == 1
    assert 0.35 < vctrl < VSEARCH
    assert measured == [1, 2]


def test_lock_point_moves_down_from_a_band_too_slow(monkeypatch):
    # band 1 never gets as fast as the target, band 0 locks low in the window
    tops = [1.7 * NS, 3.2 * NS, 3.6 * NS, 4.0 * NS, 4.4 * NS, 4.8 * NS, 5.2 * NS, 5.6 * NS]
    band, vctrl, measured = lock(monkeypatch, tops)
    assert band == 0
    assert measured == [1, 0]


def test_lock_point_fails_when_no_band_is_fast_enough(monkeypatch):
    tops = [4.0 * NS] * 8
    with pytest.raises(BenchError, match="no band locks"):
        lock(monkeypatch, tops)
