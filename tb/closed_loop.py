"""dll_logic in Icarus with its loops closed around the phase-domain model's Core."""

from dataclasses import dataclass, field

from cocotb.triggers import Timer

import model

DIVIDE = 8
CONTROLS = ("preset", "cp_en", "sel_corr", "out_en", "pwcl_en", "arm", "missing_clr", "miss_clr", "ready")
INPUTS = ("early", "lock_miss", "missing", "duty_flag", "phase_flag")
STATUS = 1

# The simulated clk_div period is arbitrary, because the model counts reference cycles.
HALF_NS = 10


@dataclass
class Edge:
    """Outputs just after a clk_div edge or a reset, and the model's flags and phase error at that time."""
    cycle: int
    band: int
    outputs: dict
    flags: dict
    status: int
    reference: float = None
    error: float = 0.0

    def __getattr__(self, name):
        outputs = self.__dict__.get("outputs", {})
        if name in outputs:
            return outputs[name]
        raise AttributeError(name)


@dataclass
class Write:
    address: int
    data: int


@dataclass
class ClosedLoop:
    dut: object
    corner: str
    fref: float
    duty_in: float = 0.3
    edges: list = field(default_factory=list)
    force: dict = field(default_factory=dict)
    cycle: int = 0
    writes: list = field(default_factory=list)
    params: object = None
    # a lock detector that lets its flag fall under preset
    clean_under_preset: bool = False
    held_clears: list = field(default_factory=list)

    def __post_init__(self):
        if self.params is None:
            self.params = model.load_corner(self.corner)
        self.core = model.Core(self.params, self.fref, duty_in=self.duty_in)
        self.counted = 0
        self.flags = dict.fromkeys(model.FLAGS, False)
        self.reset_cycle = 0
        self.clear = 0

    # DUT access

    def outputs(self):
        values = {name: int(getattr(self.dut, name).value) for name in CONTROLS}
        values["band"] = int(self.dut.band.value)
        return values

    def controls(self):
        """The model's controls for one reference cycle. miss_clr is clk_div's high phase, so the
        model takes it in the first reference cycle after an edge only, as lockdet takes its
        rising edge."""
        values = self.outputs()
        values["miss_clr"] = self.clear
        self.clear = 0
        return {name: values[name] for name in model.CONTROLS}

    async def read(self, address):
        self.dut.addr.value = address
        await Timer(1, unit="ns")
        value = int(self.dut.rdata.value)
        self.dut.addr.value = STATUS
        await Timer(1, unit="ns")
        return value

    def write(self, address, data):
        """Queue a register write for the next clk_div edge."""
        self.writes.append(Write(address, data))

    async def reset(self, cycles=2):
        """rst_n low for a number of reference cycles, then high; the core keeps running."""
        dut = self.dut
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.clk_div.value = 0
        for name in INPUTS:
            getattr(dut, name).value = int(bool(self.flags.get(name, False)))
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.edges.append(Edge(self.cycle, int(dut.band.value), self.outputs(), dict(self.flags),
                               int(dut.rdata.value), self.core.fref, self.core.error))
        self.clear = 0
        await Timer(HALF_NS, unit="ns")
        for _ in range(cycles):
            self.flags = self.core.cycle(self.controls())
            self.cycle += 1
        dut.rst_n.value = 1
        await Timer(HALF_NS, unit="ns")
        self.reset_cycle = self.cycle

    # one reference cycle, with a clk_div edge every DIVIDE reference edges

    async def step(self):
        controls = self.controls()
        self.flags = dict(self.core.cycle(controls))
        if self.clean_under_preset and controls["preset"]:
            self.flags["lock_miss"] = False
        self.flags.update(self.force)
        self.cycle += 1
        if self.core.period is None or self.flags["missing_live"]:
            return None
        self.counted += 1
        if self.counted % DIVIDE:
            return None
        return await self.edge()

    async def edge(self):
        dut = self.dut
        for name in INPUTS:
            getattr(dut, name).value = int(bool(self.flags[name]))
        write = self.writes.pop(0) if self.writes else None
        if write:
            dut.addr.value = write.address
            dut.wdata.value = write.data
            dut.we.value = 1
        await Timer(HALF_NS, unit="ns")
        dut.clk_div.value = 1
        await Timer(1, unit="ns")
        dut.we.value = 0
        dut.addr.value = STATUS
        await Timer(1, unit="ns")
        record = Edge(self.cycle, int(dut.band.value), self.outputs(), dict(self.flags),
                      int(dut.rdata.value), self.core.fref, self.core.error)
        self.edges.append(record)
        self.clear = record.miss_clr
        await Timer(HALF_NS - 3, unit="ns")
        dut.clk_div.value = 0
        await Timer(1, unit="ns")
        if int(dut.miss_clr.value):
            self.held_clears.append(len(self.edges) - 1)
        return record

    async def run(self, cycles, until=None):
        """Run up to a number of reference cycles, or until until(edge) holds at a clk_div edge."""
        for _ in range(cycles):
            record = await self.step()
            if record is not None and until is not None and until(record):
                return record
        return None

    # trace queries, as indices into edges

    def rises(self, name, start=0):
        found = []
        for index in range(max(start, 1), len(self.edges)):
            if getattr(self.edges[index], name) and not getattr(self.edges[index - 1], name):
                found.append(index)
        if start == 0 and self.edges and getattr(self.edges[0], name):
            found.insert(0, 0)
        return found

    def falls(self, name, start=0):
        return [index for index in range(max(start, 1), len(self.edges))
                if not getattr(self.edges[index], name) and getattr(self.edges[index - 1], name)]

    def first_rise(self, name, start=0):
        found = self.rises(name, start)
        return found[0] if found else None
