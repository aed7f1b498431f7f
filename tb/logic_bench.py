#!/usr/bin/env python3
"""Logic bench: dll_logic in Icarus through cocotb, its loops closed around the phase-domain model."""

import json
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
# the runner passes sys.path to the simulator's Python
sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]

SOURCES = [ROOT / "rtl" / "sync2.sv", ROOT / "rtl" / "dll_logic.sv"]
CASES = [
    "reset_known",
    "reset_holds_preset",
    "cold_start_typ_300",
    "cold_start_typ_450",
    "cold_start_typ_600",
    "cold_start_slow_300",
    "cold_start_slow_450",
    "cold_start_slow_600",
    "cold_start_fast_300",
    "cold_start_fast_450",
    "cold_start_fast_600",
    "calibration_too_slow",
    "calibration_too_fast",
    "acquisition_slow_gain",
    "miss_after_handoff",
    "loss_of_lock",
    "reset_in_operation",
    "stop_600_return_300",
    "stop_300_return_600",
    "manual_band",
    "status_and_self_test",
]


class BenchError(RuntimeError):
    pass


def case_results(xml_file):
    """Pass or miss for each test case in cocotb's results file."""
    if not xml_file.is_file():
        raise BenchError(f"the simulation wrote no results ({xml_file})")
    results = {}
    for case in ElementTree.parse(xml_file).getroot().iter("testcase"):
        missed = case.find("failure") is not None or case.find("error") is not None
        results[case.get("name")] = not missed
    return results


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    record = work / "logic_record.json"
    record.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel="dll_logic",
        build_args=["-g2012"],
        build_dir=work / "sim_build",
        always=True,
        clean=True,
        log_file=work / "build.log",
    )
    xml_file = runner.test(
        test_module="test_logic",
        hdl_toplevel="dll_logic",
        build_dir=work / "sim_build",
        test_dir=work,
        seed=1,
        extra_env={"LOGIC_RECORD": str(record)},
        log_file=work / "test.log",
    )

    results = case_results(Path(xml_file))
    failures = 0
    for name in CASES:
        if name not in results:
            print(f"case {name}: not run")
            failures += 1
        elif not results[name]:
            print(f"case {name}: miss")
            failures += 1
        else:
            print(f"case {name}: pass")
    for name in sorted(set(results) - set(CASES)):
        print(f"case {name}: not listed in the bench")
        failures += 1

    if not record.is_file():
        raise BenchError("the test cases wrote no record")
    figures = json.loads(record.read_text())
    if "unknown_outputs" not in figures:
        raise BenchError("the reset test recorded no result")
    for name, cycles in figures.get("cycles", {}).items():
        events = ", ".join(f"{event} at {count}" for event, count in cycles.items())
        print(f"{name}: {events} reference cycles" if events else f"{name}: no lock")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # noqa: BLE001
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(1)
