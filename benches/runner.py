"""ngspice runner, kit-cell include and signoff environment shared by the transistor benches."""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# a failed measure is an answer to the bench that reads it, so only a dead run counts here
FAILED = re.compile(r"(?m)(simulation\(s\) aborted|Timestep too small|interrupted due to error|"
                    r"no such command|no such vector|time reversal|[Cc]annot open)")


# CPU seconds of every ngspice run of this process, by deck name
CPU_SECONDS = {}


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is not set") from None


# routes from the drawn line to the circuits around it, as in dll_core and pwcl: 20 um from the
# line gate, and 40 um from tap 4, tc and tr to the detectors and pulse generators
LINE_ROUTES = {"in": 4e-15, "t4": 8e-15, "tc": 8e-15, "tr": 8e-15}


def line_routes(nets=None):
    """Route capacitors of the line's ports, named as the deck names them."""
    nets = {port: port for port in LINE_ROUTES} | (nets or {})
    return [f"Cr{port} {nets[port]} 0 {value * 1e15:g}f" for port, value in LINE_ROUTES.items()]


def kit_cells(names, defined):
    """Subcircuits of the kit's standard cells that the deck uses and the netlist lacks."""
    text = KIT_CELLS.read_text()
    blocks = []
    for name in names:
        if name.lower() in defined:
            continue
        found = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)
        if not found:
            raise BenchError(f"no {name} in {KIT_CELLS}")
        blocks.append(found[0])
    return "\n".join(blocks)


def defined_subcircuits(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def run_ngspice(deck_path, log_path):
    """Runs one deck in its own folder; returns the log and the wall seconds. The run's CPU
    seconds go into CPU_SECONDS under the deck's name."""
    started = time.monotonic()
    with Path(log_path).open("w") as log_file:
        child = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=Path(deck_path).parent,
                                 stdout=log_file, stderr=subprocess.STDOUT)
        # wait4 gives this child's own usage, which stays apart from runs in other threads
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - started
    CPU_SECONDS[Path(deck_path).stem] = usage.ru_utime + usage.ru_stime
    log = Path(log_path).read_text(errors="replace")
    if child.returncode != 0 or FAILED.search(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {Path(deck_path).name}:\n{tail}")
    return log, seconds


def transient_seconds(log):
    found = re.search(r"(?m)^Transient analysis time = (\S+)", log)
    if not found:
        raise BenchError("ngspice printed no transient analysis time")
    return float(found[1])
