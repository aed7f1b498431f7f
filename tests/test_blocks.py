import os

import pytest


import blocks
from blocks import (Deck, band_nets, charge_capacitance, echoed, handoff_step, netlist_source, pump_split,
                    set_path, subcircuit_ports, trim_point, wire_load)
from runner import BenchError

NETLIST = """* two cells
.subckt cp up upb dn dnb icp preset cp_en
+ vpreset vsearch b0 b1 b2 vctrl vdd vss
m1 vctrl up vdd vdd pch
.ends cp
.subckt bias icp idp vpreset vsearch vmid vdd vss
.ends bias
"""


@pytest.fixture
def env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return {"dir": str(tmp_path), "header": str(tmp_path / "header.spice"), "netlist": str(netlist),
            "vdd": "1.2", "corner": "typ"}


def test_ports_with_continuation():
    assert subcircuit_ports(NETLIST, "cp") == ["up", "upb", "dn", "dnb", "icp", "preset", "cp_en", "vpreset",
                                               "vsearch", "b0", "b1", "b2", "vctrl", "vdd", "vss"]
    assert subcircuit_ports(NETLIST, "BIAS")[-3:] == ["vmid", "vdd", "vss"]
    with pytest.raises(BenchError, match="no subcircuit dstage"):
        subcircuit_ports(NETLIST, "dstage")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT") and not os.path.isdir("/opt/pdk"), reason="needs the kit's cell library")
def test_instance_wired_by_port_name(env):
    deck = Deck(env, "title")
    shared = deck.own_nets("bias", "p3")
    assert "vdd" not in shared and shared["vsearch"] == "vsearch_p3"
    deck.instance("p3", "cp", up="up", dn="dn", vctrl="held", b1="high", **{k: shared[k] for k in ("icp", "vsearch")})
    assert deck.lines[-1] == "xp3 up upb_p3 dn dnb_p3 icp_p3 preset_p3 cp_en_p3 vpreset_p3 vsearch_p3 b0_p3 high b2_p3 held vdd 0 cp"


def test_band_bits_on_a_supply_node():
    assert band_nets(5) == {"b0": "high", "b1": 0, "b2": "high"}


def test_echoed_values():
    log = "up3 0 1.5E-05\nup3 1 1.4e-05\nup30 0 9\nnoise\n"
    assert echoed(log, "up3") == {0: 1.5e-05, 1: 1.4e-05}
    with pytest.raises(BenchError, match="did not measure"):
        echoed("cap 0 failed\n", "cap")


@pytest.mark.parametrize("order", [1, -1])
def test_pump_split_known_answer(order):
    source, sink = 2.0e-6, 1.8e-6
    duties = [0.4, 0.6][::order]
    currents = [source * (1 - d) - sink * d for d in duties]
    assert pump_split(duties, currents) == pytest.approx((source, sink), rel=1e-9)


@pytest.mark.parametrize("duties, currents", [
    ([0.4, 0.6], [-1e-7, 1e-7]),
    ([0.5, 0.5], [1e-7, -1e-7]),
    ([0.4, 1.2], [1e-7, -1e-7]),
])
def test_pump_split_rejects_bad_input(duties, currents):
    with pytest.raises(ValueError):
        pump_split(duties, currents)


def test_wire_load_sums_the_levels(tmp_path):
    (tmp_path / "a.sp").write_text("Cwvctrl vctrl vss 35f\nCwvc1 vc1 vss 6f\n")
    (tmp_path / "b.sp").write_text("* level\nCwvctrl vctrl vss 7f\nCwx vctrlx vss 9f\nCw2 vctrl vss 40f\n")
    assert wire_load("vctrl", tmp_path) == pytest.approx(82e-15)
    assert wire_load("vc1", tmp_path) == pytest.approx(6e-15)
    assert wire_load("nothing", tmp_path) == 0


def test_handoff_step_pairs_the_last_edges():
    replica = [1.00e-9, 4.00e-9, 7.00e-9]
    assert handoff_step([1.01e-9, 7.02e-9], replica) == pytest.approx(20e-12)
    assert handoff_step([6.97e-9], replica) == pytest.approx(-30e-12)
    with pytest.raises(BenchError):
        handoff_step([5.5e-9], replica)
    with pytest.raises(BenchError):
        handoff_step([], replica)


def corner_env(tmp_path, corner="typ", netlist="* The cells of bench model\n"):
    (tmp_path / "netlist.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text(f"* {corner} models\n")
    return {"dir": str(tmp_path), "corner": corner, "vdd": "1.2", "netlist": str(tmp_path / "netlist.spice"),
            "header": str(tmp_path / "header.spice")}


def test_model_bench_fails_on_a_failed_or_garbled_measurement(tmp_path, monkeypatch):
    def failed(env):
        raise BenchError("ngspice failed on blocks_pump.sp")

    monkeypatch.setattr(blocks, "measure_blocks", failed)
    with pytest.raises(BenchError, match="blocks_pump"):
        blocks.model_bench(corner_env(tmp_path))

    monkeypatch.setattr(blocks, "measure_blocks", lambda env: {"vdd": 1.2, "line": "garbled"})
    with pytest.raises(BenchError, match="no line figures"):
        blocks.model_bench(corner_env(tmp_path))


def test_bench_name_is_required(monkeypatch):
    with pytest.raises(SystemExit, match="usage"):
        blocks.main([])
    with pytest.raises(SystemExit, match="usage"):
        blocks.main(["loop"])


def test_no_shared_record():
    # each bench measures in its own folder, so nothing of the old shared record is left
    for name in ("shared_blocks", "record_key", "SHARED", "SOURCES"):
        assert not hasattr(blocks, name)


def test_charge_capacitance_known_answer():
    # 6 fF swung by 1.2 V takes 7.2 fC out of the source, which ngspice reads as negative
    assert charge_capacitance(-7.2e-15, 1.2) == pytest.approx(6e-15)
    with pytest.raises(BenchError):
        charge_capacitance(7.2e-15, 1.2)
    with pytest.raises(BenchError):
        charge_capacitance(float("nan"), 1.2)
    with pytest.raises(BenchError):
        charge_capacitance(-7.2e-15, 0)


def test_cpu_seconds_sum_and_missing(monkeypatch):
    monkeypatch.setattr(blocks, "CPU_SECONDS", {"band0": 10.5, "band1": 20.0})
    assert blocks.cpu_seconds(["band0", "band1"]) == pytest.approx(30.5)
    with pytest.raises(BenchError, match="band2"):
        blocks.cpu_seconds(["band0", "band2"])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ready_cycles_both_orders(monkeypatch, order):
    from model import sequence
    answers = dict(zip([(300e6, 0.3), (300e6, 0.6), (600e6, 0.3), (600e6, 0.6)][::order], [400, 700, 650, 500]))
    monkeypatch.setattr(sequence, "ready_cycles", lambda params, fref, duty, limit: answers[fref, duty], raising=False)
    assert blocks.worst_ready_cycles(None, [300e6, 600e6], [0.3, 0.6]) == 700
    answers[600e6, 0.6] = None
    assert blocks.worst_ready_cycles(None, [300e6, 600e6], [0.3, 0.6], limit=2000) == 2000


def record(move_ps=30.0):
    """A block record whose line is T(v) = 1 ns + 0.5 ns b + 2 ns/V (0.85 - v), with a trimmed
    cell whose duty point sits move_ps over its vmid delay."""
    points = blocks.line.vctrl_points(1.2)
    delays = [(1e-9 + band * 0.5e-9 + 2e-9 * (points[-1] - points)).tolist() for band in range(8)]
    vc1 = [0.35, 0.475, 0.6, 0.725, 0.85]
    return {"vdd": 1.2, "vsearch": 0.75, "vpreset": 0.85,
            "line": {"vctrl": points.tolist(), "delay": delays},
            "lock_points": [{"fref": 600e6, "trim": {"vc1": vc1, "delay": [140e-12, 120e-12, 100e-12, 90e-12, 80e-12]},
                             "paths": {"duty_point": 100e-12 + move_ps * 1e-12}}],
            "pump": {"vctrl": [0.25, 0.6, 0.95], "up": [[10e-6] * 3] * 8, "down": [[12e-6] * 3] * 8, "cap": 1e-12}}


def test_line_rows_known_answer():
    rows, misses = blocks.line_rows(record())
    figures = {name: value for name, value, _ in rows}
    # band 0 spans 1.0 to 2.0 ns and band 7 4.5 to 5.5 ns; the shrink is 30 + 20 = 50 ps, under the 60 ps floor
    assert figures["shrink_ps"] == pytest.approx(60)
    assert figures["fmax_mhz"] == pytest.approx(1e3 / 1.06)
    assert figures["fmin_mhz"] == pytest.approx(1e3 / 5.44)
    assert figures["trim_move_ps"] == pytest.approx(30)
    # slews are I/C: 10 uA and 12 uA into 1 pF
    assert figures["slew_up_b3_vus"] == pytest.approx(10)
    assert figures["slew_down_b3_vus"] == pytest.approx(12)
    # Kdl is 2 ns/V everywhere, so a = 2e-9 * 1e7 and 2e-9 * 1.2e7
    assert figures["gain_min"] == pytest.approx(0.02)
    assert figures["gain_max"] == pytest.approx(0.024)


def test_line_rows_use_the_larger_move_either_way():
    late = {name: value for name, value, _ in blocks.line_rows(record(move_ps=70.0))[0]}
    early = {name: value for name, value, _ in blocks.line_rows(record(move_ps=-70.0))[0]}
    assert late["shrink_ps"] == pytest.approx(90) and early["shrink_ps"] == pytest.approx(90)
    assert late["trim_move_ps"] == pytest.approx(70) and early["trim_move_ps"] == pytest.approx(-70)


@pytest.mark.parametrize("damage", ["missing", "short", "rising", "no 600 MHz"])
def test_line_rows_garbled_record_fails(damage):
    broken = record()
    if damage == "missing":
        del broken["pump"]
    elif damage == "no 600 MHz":
        broken["lock_points"][0]["fref"] = 300e6
    elif damage == "short":
        broken["line"]["delay"] = broken["line"]["delay"][:7]
    else:
        broken["line"]["delay"][2] = broken["line"]["delay"][2][::-1]
    with pytest.raises(BenchError):
        blocks.line_rows(broken)


def test_netlist_source_from_magic_header():
    assert netlist_source("* NGSPICE file created from vcdl.ext - technology: ihp-sg13g2\n.subckt vcdl a\n") == "extracted"
    assert netlist_source("** sch_path: /x/dstage.sch\n.subckt dstage in out\n") == "schematic"
    # signoff's merged netlist names the extracted cell in a comment of its own
    assert netlist_source("* The cells of bench line\n* vcdl, extracted by Magic\n.subckt vcdl in\n") == "extracted"
    assert netlist_source("* vcdl, drawn but not extracted by Magic yet\n") == "schematic"
    # the words in a device comment are not Magic's header
    assert netlist_source(".subckt a x\nM1 x x 0 0 n w=1u * file created from a.ext\n") == "schematic"


# the replica's set path and band 0's lock point

def test_set_path_known_answer_at_the_third_edge():
    ns = 1e-9
    gate = [1 * ns, 4 * ns, 7 * ns]
    pulse = [2.5 * ns, 5.5 * ns, 8.5 * ns]
    replica = [2.6 * ns, 5.62 * ns, 8.593 * ns]
    assert set_path(gate, pulse, replica) == pytest.approx(93e-12, abs=1e-15)


def test_set_path_needs_three_edges_and_a_replica_after_the_pulse():
    ns = 1e-9
    with pytest.raises(BenchError, match="need 3"):
        set_path([1 * ns, 4 * ns], [8.5 * ns], [8.6 * ns])
    with pytest.raises(BenchError, match="no replica set pulse"):
        set_path([1 * ns, 4 * ns, 7 * ns], [2.5 * ns, 5.5 * ns], [8.6 * ns])
    # swapped signals: the replica's edge comes before the pulse, so the next one is a period late
    with pytest.raises(BenchError, match="no fb_rep rise"):
        set_path([1 * ns, 4 * ns, 7 * ns], [2.6 * ns, 5.6 * ns, 8.6 * ns], [2.5 * ns, 5.5 * ns, 8.5 * ns, 11.5 * ns])


def test_trim_point_takes_the_searched_band_and_its_lock_point():
    vdd = 1.2
    points = blocks.line.vctrl_points(vdd)
    period = 1 / blocks.LOCK_FREQUENCY
    vsearch = 0.72

    def bands(bottom):
        # band b: bottom + 0.4 b ns at the bottom of the window, falling 1 ns a volt
        return [(bottom + 0.4e-9 * band) - 1.0e-9 * (points - points[0]) for band in range(8)]

    # with the allowance, band 1 reads 1.36 ns at vsearch and band 2 1.76 ns, so band 1 it is
    band, vctrl = trim_point(vdd, bands(1.2e-9), vsearch)
    assert band == 1
    assert vctrl == pytest.approx(points[0] + (1.6e-9 + blocks.GATE_AND_SET - period) / 1.0e-9, abs=1e-4)
    # half a nanosecond slower, band 1 is slower than the period at vsearch and band 0 locks
    band, vctrl = trim_point(vdd, bands(1.7e-9), vsearch)
    assert band == 0
    assert vctrl == pytest.approx(points[0] + (1.7e-9 + blocks.GATE_AND_SET - period) / 1.0e-9, abs=1e-4)


def test_trim_point_fails_without_a_lock_point():
    vdd = 1.2
    points = blocks.line.vctrl_points(vdd)
    slow = [5e-9 - 1.0e-9 * (points - points[0])] * 8
    with pytest.raises(BenchError, match="no band locks"):
        trim_point(vdd, slow, 0.72)
    with pytest.raises(BenchError, match="does not fall"):
        trim_point(vdd, [chain[::-1] for chain in slow], 0.72)


def test_line_routes_match_the_levels_above():
    from runner import LINE_ROUTES, line_routes
    found = {"in": wire_load("line_g"), "t4": wire_load("t4") - 5e-15, "tc": wire_load("tc"), "tr": wire_load("tr")}
    # tap 4 also runs 5 fF back to start_ctl in dll_core, which the line decks carry apart
    assert found == pytest.approx(LINE_ROUTES, abs=1e-18)
    assert line_routes({"in": "lin"})[0] == "Crin lin 0 4f"
    assert "Crtr tr 0 8f" in line_routes()


# the reduced record

def test_search_choice_known_answer():
    # with 0.13 ns allowed, band 2 reads 1.53 ns and band 3 1.78 ns against 1.667 ns at 600 MHz
    search = [0.9e-9 + 0.25e-9 * band for band in range(8)]
    assert blocks.search_choice(search, 600e6) == 2
    assert blocks.search_choice(search, 600e6, allowance=0.0) == 3
    assert blocks.search_choice(search, 600e6, allowance=0.05e-9) == 2
    assert blocks.search_choice(search, 300e6) == 7
    assert blocks.search_choice(search, 1e9) is None


def test_trim_point_from_the_delays_at_vsearch():
    vdd = 1.2
    points = blocks.line.vctrl_points(vdd)
    chains = {band: (1.2e-9 + 0.4e-9 * band) - 1.0e-9 * (points - points[0]) for band in (1, 2)}
    # the delays at vsearch put band 2 under the period and band 3 over it
    band, vctrl = trim_point(vdd, chains, 0.72, 600e6, [0.9e-9 + 0.25e-9 * band for band in range(8)])
    assert band == 2
    assert vctrl == pytest.approx(points[0] + (2.0e-9 + blocks.GATE_AND_SET - 1 / 600e6) / 1.0e-9, abs=1e-4)
    with pytest.raises(BenchError, match="band 3 .* not measured"):
        trim_point(vdd, chains, 0.72, 600e6, [0.75e-9 + 0.25e-9 * band for band in range(8)])
    with pytest.raises(BenchError, match="can't be followed"):
        trim_point(vdd, chains, 0.72, 600e6)


def fake_measurements(monkeypatch, search, gate_and_set=0.13e-9):
    """Block measurements with no simulator: band b runs 1.0 + 0.5 b ns at the bottom of the
    window and falls 2 ns a volt, and search holds the delays at vsearch. Returns the bands
    whose whole curve was measured."""
    points = blocks.line.vctrl_points(1.2)
    measured = []

    def band(env, folder, number, vmid, loads, **options):
        measured.append(number)
        blocks.CPU_SECONDS[f"band{number}"] = 1.0
        return (1.0e-9 + 0.5e-9 * number) - 2.0e-9 * (points - points[0])

    def probe(env, folder, number, vsearch, vmid, loads):
        blocks.CPU_SECONDS[f"search{number}"] = 0.1
        return search[number]

    def trim(env, folder, number, vctrl, fref, duty):
        label = f"{fref / 1e6:.0f}"
        blocks.CPU_SECONDS.update({f"tcell{label}": 2.0, f"paths{label}": 3.0})
        return {"fref": fref, "duty_in": duty, "band": number, "vctrl": vctrl, "handoff_step": 1e-12,
                "trim": {"vc1": [0.35, 0.6, 0.85], "delay": [150e-12, 100e-12, 60e-12]},
                "paths": {"g": 20e-12, "p": 170e-12, "q": 120e-12, "duty_point": 90e-12,
                          "set_path": gate_and_set - 20e-12}}

    def cpu(name):
        def measured_deck(*args):
            blocks.CPU_SECONDS[name] = 1.0
            return {
                "blocks_pump": ({"vctrl": [0.25, 0.6, 0.95], "up": [[1e-5] * 3] * 8, "down": [[1e-5] * 3] * 8},
                                {"vpreset": 0.84, "vsearch": 0.72, "vmid": 0.6}),
                "blocks_caps": (0.7e-12, 1.0e-12),
                "blocks_dpump": ({"fref": [300e6, 600e6], "vc1": [0.35, 0.85], "source": [[2e-6] * 2] * 2,
                                  "sink": [[2e-6] * 2] * 2}, 5e-12),
            }.get(name, {"htd_rst": 1e-15})
        return measured_deck

    monkeypatch.setattr(blocks, "measure_pump", cpu("blocks_pump"))
    monkeypatch.setattr(blocks, "measure_caps", cpu("blocks_caps"))
    monkeypatch.setattr(blocks, "line_loads", lambda *args: [blocks.CPU_SECONDS.update(blocks_start=1.0, blocks_rst=1.0), {}][1])
    monkeypatch.setattr(blocks, "measure_dpump", cpu("blocks_dpump"))
    monkeypatch.setattr(blocks, "measure_band", band)
    monkeypatch.setattr(blocks, "measure_search", probe)
    monkeypatch.setattr(blocks, "measure_trim", trim)
    return measured


def test_reduced_record_measures_the_searched_bands(tmp_path, monkeypatch):
    from model import Params
    # at vsearch (0.72 V) band b reads 0.26 + 0.5 b ns, so with 0.13 ns allowed 600 MHz keeps
    # band 2 and 300 MHz band 5
    search = [0.26e-9 + 0.5e-9 * band for band in range(8)]
    measured = fake_measurements(monkeypatch, search)
    record = blocks.measure(corner_env(tmp_path), reduced=True)
    assert sorted(measured) == [2, 5]
    assert [row is not None for row in record["line"]["delay"]] == [band in (2, 5) for band in range(8)]
    assert record["line"]["search"]["delay"][3] == pytest.approx(search[3] + 0.13e-9)
    assert [point["band"] for point in record["lock_points"]] == [2, 5]
    assert record["run"]["reduced"] is True
    assert record["run"]["cpu_seconds"]["search"] == pytest.approx(0.8)
    assert Params(record, "typ").bands == (2, 5)
    assert Params(record, "typ", 300e6).trim_band == 5


def test_loop_record_measures_its_runs_lock_points(tmp_path, monkeypatch):
    # 600 MHz keeps band 2 and 300 MHz band 5, as above; the 600 MHz point is always measured
    search = [0.26e-9 + 0.5e-9 * band for band in range(8)]
    measured = fake_measurements(monkeypatch, search)
    record = blocks.measure_blocks(corner_env(tmp_path), reduced=True, frequencies=[600e6])
    assert sorted(measured) == [2]
    assert [point["fref"] for point in record["lock_points"]] == [600e6]
    measured.clear()
    record = blocks.measure_blocks(corner_env(tmp_path), reduced=True, frequencies=[300e6])
    assert sorted(measured) == [2, 5]
    assert [point["fref"] for point in record["lock_points"]] == [600e6, 300e6]


def test_reduced_record_follows_the_measured_gate_and_set(tmp_path, monkeypatch):
    # band 3 reads 1.58 ns at vsearch, over 600 MHz's period with the 0.13 ns allowed when the
    # bands are picked and under it with the 0.05 ns measured; 300 MHz moves to band 6 likewise
    search = [0.26e-9 + 0.5e-9 * band - (0.18e-9 if band == 3 else 0.0) for band in range(8)]
    measured = fake_measurements(monkeypatch, search, gate_and_set=0.05e-9)
    blocks.measure(corner_env(tmp_path), reduced=True)
    assert sorted(measured) == [2, 3, 5, 6]


def test_full_record_measures_every_band(tmp_path, monkeypatch):
    measured = fake_measurements(monkeypatch, [0.0] * 8)
    record = blocks.measure(corner_env(tmp_path))
    assert sorted(measured) == list(range(8))
    assert "search" not in record["line"] and record["run"]["reduced"] is False
    assert [point["fref"] for point in record["lock_points"]] == [600e6, 300e6]


def test_lock_point_lookup():
    found = blocks.lock_point({"lock_points": [{"fref": 600e6}, {"fref": 300e6, "band": 6}]}, 300e6)
    assert found["band"] == 6
    with pytest.raises(BenchError, match="no lock point at 450 MHz"):
        blocks.lock_point({"lock_points": [{"fref": 600e6}]}, 450e6)
    with pytest.raises(BenchError):
        blocks.lock_point({}, 600e6)


def trim_wave(tap4, tap8, cell, width=0.8e-9, ramp=300e-12, stop=10e-9):
    """Linear ramps of the given rise times and width, the taps slow and the cell sharp."""
    import numpy as np
    time = np.arange(0, stop, 2e-12)

    def pulse(rises, edge):
        points_t, points_v = [0.0], [0.0]
        for rise in rises:
            points_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
            points_v += [0.0, 1.2, 1.2, 0.0]
        return np.interp(time, points_t, points_v)
    return {"time": time, "v(t4)": pulse(tap4, ramp), "v(t8)": pulse(tap8, ramp), "v(tc)": pulse(cell, 40e-12)}


def test_trim_rise_after_tap_8_either_side():
    ns = 1e-9
    wave = trim_wave([1 * ns, 4 * ns, 7 * ns], [2.6 * ns, 5.6 * ns, 8.6 * ns], [2.7 * ns, 5.7 * ns, 8.67 * ns])
    assert blocks.trim_rise(wave, 1.2, 2) == pytest.approx(70e-12, abs=2e-12)
    # the cell crossing mid-supply before tap 8's slow ramp reads negative
    wave = trim_wave([1 * ns, 4 * ns, 7 * ns], [2.6 * ns, 5.6 * ns, 8.6 * ns], [2.55 * ns, 5.55 * ns, 8.55 * ns])
    assert blocks.trim_rise(wave, 1.2, 2) == pytest.approx(-50e-12, abs=2e-12)


def test_trim_rise_fails_on_a_swallowed_pulse_or_too_few_edges():
    ns = 1e-9
    late = trim_wave([1 * ns, 4 * ns, 7 * ns], [2.6 * ns, 5.6 * ns, 8.6 * ns], [2.7 * ns, 5.7 * ns, 9.5 * ns])
    with pytest.raises(BenchError, match="before tap 8 falls"):
        blocks.trim_rise(late, 1.2, 2)
    with pytest.raises(BenchError, match="timed edge"):
        blocks.trim_rise(late, 1.2, 3)
