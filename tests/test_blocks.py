import os

import pytest

from blocks import Deck, band_nets, echoed, handoff_step, netlist_source, pump_split, subcircuit_ports, wire_load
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
    import blocks

    def failed(env):
        raise BenchError("ngspice failed on blocks_pump.sp")

    monkeypatch.setattr(blocks, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(blocks, "measure_blocks", failed)
    with pytest.raises(SystemExit) as stop:
        blocks.model_bench(corner_env(tmp_path))
    assert stop.value.code == 1

    monkeypatch.setattr(blocks, "measure_blocks", lambda env: {"vdd": 1.2, "line": "garbled"})
    with pytest.raises(SystemExit) as stop:
        blocks.model_bench(corner_env(tmp_path))
    assert stop.value.code == 1


def test_block_record_is_measured_once_a_netlist_and_corner(tmp_path, monkeypatch):
    import blocks

    monkeypatch.setattr(blocks, "SHARED", tmp_path / "shared")
    runs = []

    def measure(env):
        runs.append(env["corner"])
        return {"corner": env["corner"], "count": len(runs)}

    (tmp_path / "a").mkdir()
    typ = corner_env(tmp_path / "a")
    assert blocks.shared_blocks(typ, measure) == ({"corner": "typ", "count": 1}, False)
    assert blocks.shared_blocks(typ, measure) == ({"corner": "typ", "count": 1}, True)
    (tmp_path / "b").mkdir()
    slow = corner_env(tmp_path / "b", corner="slow")
    assert blocks.shared_blocks(slow, measure) == ({"corner": "slow", "count": 2}, False)
    (tmp_path / "c").mkdir()
    changed = corner_env(tmp_path / "c", netlist="* The cells of bench model\nR1 a b 1k\n")
    assert blocks.shared_blocks(changed, measure)[1] is False
    assert runs == ["typ", "slow", "typ"]
    (tmp_path / "d").mkdir()
    renamed = corner_env(tmp_path / "d", netlist="* The cells of bench loop\n")
    assert blocks.shared_blocks(renamed, measure) == ({"corner": "typ", "count": 1}, True)


def test_block_record_failed_or_garbled(tmp_path, monkeypatch):
    import blocks

    monkeypatch.setattr(blocks, "SHARED", tmp_path / "shared")
    env = corner_env(tmp_path)

    def failed(env):
        raise BenchError("ngspice failed")

    with pytest.raises(BenchError):
        blocks.shared_blocks(env, failed)
    record, reused = blocks.shared_blocks(env, lambda env: {"vdd": 1.2})
    assert reused is False
    path = next((tmp_path / "shared").glob("typ-*.json"))
    path.write_text("{garbled")
    with pytest.raises(BenchError, match="not JSON"):
        blocks.shared_blocks(env, lambda env: {"vdd": 1.2})
    with pytest.raises(FileNotFoundError):
        blocks.shared_blocks(dict(env, netlist=str(tmp_path / "none.spice")), lambda env: {})


def test_netlist_source_from_magic_header():
    assert netlist_source("* NGSPICE file created from vcdl.ext - technology: ihp-sg13g2\n.subckt vcdl a\n") == "extracted"
    assert netlist_source("** sch_path: /x/dstage.sch\n.subckt dstage in out\n") == "schematic"
    # the words in a device comment are not Magic's header
    assert netlist_source(".subckt a x\nM1 x x 0 0 n w=1u * file created from a.ext\n") == "schematic"
