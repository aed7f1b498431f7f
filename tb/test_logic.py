"""Self-checking cases of dll_logic, in Icarus, closed around the phase-domain model."""

import copy

import cocotb
from cocotb.triggers import FallingEdge, Timer

import model
from closed_loop import DIVIDE, HALF_NS, INPUTS, ClosedLoop
from record import record

OUTPUTS = ("rdata", "band", "preset", "cp_en", "sel_corr", "out_en", "pwcl_en", "arm", "missing_clr", "miss_clr",
           "ready")
LOCK_LIMIT = 512
HANDOFF_EDGES = 3
STALE_SAMPLES = 3
CLEAN_SAMPLES = 2
READY_SAMPLES = 8
LOSS_SAMPLES = 4
SYNC_EDGES = 2
FLUSH_EDGES = 2
CONTROL, STATUS, SELF_TEST, DEBUG = range(4)
SELF_TEST_START = 0x10
SELF_TEST_EDGES = 24

# status register
READY, LOCKED, CAL_FAIL, MISSING = 0x01, 0x02, 0x04, 0x08
RETRY = 0x80


def status_band(status):
    return (status >> 4) & 7


def expected_band(params, fref):
    """The band that a search at vsearch must pick: the slowest whose feedback delay is under T."""
    period = 1 / fref
    band = 0
    for bit in (4, 2, 1):
        if params.feedback_delay(band | bit, params.vsearch, params.vmid) < period:
            band |= bit
    return band


class Misses:
    """Failed checks of one case; the case fails at the end if any is listed."""

    def __init__(self, dut):
        self.dut = dut
        self.found = []

    def check(self, condition, text):
        if not condition:
            self.dut._log.error(text)
            self.found.append(text)
        return condition

    def done(self):
        assert not self.found, "; ".join(self.found)


def trials(loop, start=0, stop=None):
    """Edges that start a search: preset with cp_en low and the band's MSB trial."""
    edges = loop.edges[start:stop]
    return [start + index for index, edge in enumerate(edges)
            if edge.preset and not edge.cp_en and edge.band == 4
            and not (index and edges[index - 1].preset and not edges[index - 1].cp_en and edges[index - 1].band == 4)]


def check_preset_after_out_en(loop, misses, resets=()):
    """out_en is low before preset rises, and the two are never high together. At the edges listed
    in resets, rst_n fell in operation and raises preset as it clears out_en."""
    for index, edge in enumerate(loop.edges):
        misses.check(not (edge.preset and edge.out_en), f"preset and out_en both high at edge {index}")
        if index and index not in resets and edge.preset and not loop.edges[index - 1].preset:
            misses.check(not loop.edges[index - 1].out_en, f"preset rose at edge {index} while out_en was high")


def seen(loop, index):
    """The lock_miss sample that the logic acts on at edge index, taken two edges before."""
    return loop.edges[index - SYNC_EDGES].flags["lock_miss"]


def check_lock(loop, misses, lock, label):
    """sel_corr rose on two clean samples, both taken after the first edge after release."""
    edges = loop.edges
    release = max(index for index in range(1, lock) if edges[index - 1].preset and not edges[index].preset)
    clean = [lock - count for count in range(CLEAN_SAMPLES)]
    misses.check(not any(seen(loop, index) for index in clean),
                 f"{label}: sel_corr rose at edge {lock} on a sample with a miss in the model")
    misses.check(lock - release >= STALE_SAMPLES + CLEAN_SAMPLES,
                 f"{label}: sel_corr rose {lock - release} edges after release, on samples from before it")
    window = loop.params.lock_window / edges[lock].reference
    misses.check(abs(edges[lock].error) < window,
                 f"{label}: the model's error is {edges[lock].error * 1e12:.0f} ps at sel_corr, outside the window")
    return release


def check_clears(loop, misses, label):
    """miss_clr pulses on every edge from the second after reset and is low while clk_div is low."""
    missed = [index for index in range(2, len(loop.edges)) if not loop.edges[index].miss_clr]
    misses.check(not missed, f"{label}: no miss_clr pulse at edges {missed[:4]}")
    misses.check(not loop.held_clears, f"{label}: miss_clr high after clk_div fell at edges {loop.held_clears[:4]}")


def check_sequence(loop, misses, start, label, search=True):
    """Search, lock, hand-off, enables and ready in order from edge start; returns their edges."""
    edges = loop.edges
    lock = loop.first_rise("sel_corr", start)
    if not misses.check(lock is not None, f"{label}: sel_corr never rose"):
        return None
    enable = loop.first_rise("out_en", start)
    ready = loop.first_rise("ready", start)
    if search:
        misses.check(bool(trials(loop, start, lock)), f"{label}: no band search before lock")
    check_lock(loop, misses, lock, label)
    if not misses.check(enable is not None, f"{label}: out_en never rose"):
        return lock, None, None
    misses.check(enable - lock == HANDOFF_EDGES,
                 f"{label}: out_en rose {enable - lock} edges after sel_corr, not {HANDOFF_EDGES}")
    misses.check(not seen(loop, enable), f"{label}: out_en rose on a sample with a miss in the model")
    misses.check(loop.first_rise("arm", start) == enable, f"{label}: arm did not rise with out_en")
    misses.check(loop.first_rise("pwcl_en", start) == enable + 1, f"{label}: pwcl_en did not rise an edge after out_en")
    misses.check(all(edge.sel_corr for edge in edges[lock:enable + 1]), f"{label}: sel_corr fell during hand-off")
    if not misses.check(ready is not None, f"{label}: ready never rose"):
        return lock, enable, None
    misses.check(ready > enable, f"{label}: ready rose at edge {ready}, before out_en at {enable}")
    quiet = edges[ready - READY_SAMPLES - SYNC_EDGES + 1:ready - SYNC_EDGES + 1]
    misses.check(len(quiet) == READY_SAMPLES and not any(edge.flags["duty_flag"] for edge in quiet),
                 f"{label}: ready rose at edge {ready} without {READY_SAMPLES} samples of duty_flag low")
    misses.check(not any(edge.status & CAL_FAIL for edge in edges[start:]), f"{label}: cal_fail set")
    return lock, enable, ready


async def lock_and_hold(loop, misses, label, search=True, limit=4 * LOCK_LIMIT, hold=64 * DIVIDE):
    """Run from the present edge until ready rises, then hold; checks the sequence and returns its edges."""
    start = len(loop.edges)
    await loop.run(limit, until=lambda edge: loop.first_rise("ready", start) is not None)
    found = check_sequence(loop, misses, start, label, search)
    settled = len(loop.edges)
    await loop.run(hold)
    held = loop.edges[settled:]
    misses.check(held and all(edge.ready and edge.out_en for edge in held),
                 f"{label}: ready or out_en fell within {hold} reference cycles of ready")
    return found


def cycles_of(loop, found, origin):
    names = ("lock", "enable", "ready")
    return {name: loop.edges[index].cycle - origin for name, index in zip(names, found or ()) if index is not None}


def unknown_bits(dut):
    """Output bits that hold x or z, as names."""
    names = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for position, bit in enumerate(reversed(text)):
            if bit not in "01":
                names.add(f"{name}[{position}]" if len(text) > 1 else name)
    return names


@cocotb.test()
async def reset_known(dut):
    unknown = set()
    dut.rst_n.value = 1
    dut.clk_div.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    await Timer(1, unit="ns")

    # reset with the clock stopped
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    for address in range(4):
        dut.addr.value = address
        await Timer(1, unit="ns")
        unknown |= unknown_bits(dut)

    # reset with the clock running, then release
    for cycle in range(40):
        if cycle == 4:
            dut.rst_n.value = 1
        dut.clk_div.value = 1
        await Timer(5, unit="ns")
        dut.clk_div.value = 0
        for address in range(4):
            dut.addr.value = address
            await Timer(1, unit="ns")
            unknown |= unknown_bits(dut)
        await Timer(1, unit="ns")

    for name in sorted(unknown):
        dut._log.error("unknown after reset: %s", name)
    record("unknown_outputs", len(unknown))
    assert not unknown, f"{len(unknown)} output bits unknown"


@cocotb.test()
async def reset_holds_preset(dut):
    """preset rises with rst_n low and the clock stopped, as before the reference arrives, and stays
    high through reset and the flush until the band search releases it."""
    misses = Misses(dut)
    loop = ClosedLoop(dut, "typ", 600e6)
    dut.rst_n.value = 1
    dut.clk_div.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.addr.value = STATUS
    dut.wdata.value = 0
    dut.we.value = 0
    await Timer(1, unit="ns")

    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    misses.check(dut.preset.value == 1, "preset not set by rst_n with clk_div stopped")
    falls = []

    async def watch():
        while True:
            await FallingEdge(dut.preset)
            falls.append(len(loop.edges))

    cocotb.start_soon(watch())

    # a long reset with no clock, then clock edges while rst_n is still low
    await Timer(1, unit="us")
    misses.check(dut.preset.value == 1, "preset fell during a reset with clk_div stopped")
    for _ in range(4):
        dut.clk_div.value = 1
        await Timer(HALF_NS, unit="ns")
        dut.clk_div.value = 0
        await Timer(HALF_NS, unit="ns")
    misses.check(dut.preset.value == 1, "preset fell on clk_div edges during reset")

    # released with no clock yet
    dut.rst_n.value = 1
    await Timer(1, unit="us")
    misses.check(dut.preset.value == 1, "preset fell after reset before the first clk_div edge")

    await loop.run(LOCK_LIMIT, until=lambda edge: not edge.preset)
    edges = loop.edges
    first = trials(loop)
    release = first[0] + 1 if first else None
    if misses.check(release is not None and release < len(edges), "no band search released preset"):
        misses.check(first[0] == FLUSH_EDGES, f"the search started at clk_div edge {first[0] + 1}, "
                     f"not after the {FLUSH_EDGES} edges of the flush")
        misses.check(all(edge.preset for edge in edges[:release]), "preset fell before the search released it")
        misses.check(not edges[release].preset, "preset did not fall at the release")
    misses.check(falls == [release], f"preset fell at clk_div edges {[index + 1 for index in falls]}, "
                 f"not only at the release, edge {release + 1 if release is not None else None}")
    found = await lock_and_hold(loop, misses, "after a reset with clk_div stopped", search=False)
    check_preset_after_out_en(loop, misses)
    record("cycles", {"cold start after a reset with clk_div stopped, typ 600 MHz": cycles_of(loop, found, 0)})
    misses.done()


# cold start, every corner at 300, 450 and 600 MHz

def cold_start_case(corner, mhz):
    async def case(dut):
        misses = Misses(dut)
        label = f"{corner} {mhz} MHz"
        loop = ClosedLoop(dut, corner, mhz * 1e6)
        await loop.reset()
        found = await lock_and_hold(loop, misses, label)
        check_preset_after_out_en(loop, misses)
        check_clears(loop, misses, label)
        cycles = cycles_of(loop, found, loop.reset_cycle)
        want = expected_band(loop.params, loop.fref)
        misses.check(loop.edges[-1].band == want, f"{label}: band {loop.edges[-1].band}, the search should pick {want}")
        misses.check(cycles.get("enable", LOCK_LIMIT + 1) <= LOCK_LIMIT,
                     f"{label}: output enabled {cycles.get('enable')} reference cycles after reset, over {LOCK_LIMIT}")
        record("cycles", {f"cold start {label} (band {loop.edges[-1].band})": cycles})
        misses.done()

    name = f"cold_start_{corner}_{mhz}"
    case.__name__ = case.__qualname__ = name
    return cocotb.test()(case)


for _corner in ("typ", "slow", "fast"):
    for _mhz in (300, 450, 600):
        globals()[f"cold_start_{_corner}_{_mhz}"] = cold_start_case(_corner, _mhz)


# calibration that can't succeed

async def calibration_fails(dut, period_of, label):
    misses = Misses(dut)
    fref = 1 / period_of(model.load_corner("typ"))
    loop = ClosedLoop(dut, "typ", fref)
    await loop.reset()
    await loop.run(8 * LOCK_LIMIT, until=lambda edge: edge.status & CAL_FAIL)
    failed = len(loop.edges) - 1
    if misses.check(loop.edges and loop.edges[-1].status & CAL_FAIL, f"{label}: no cal_fail"):
        misses.check(len(trials(loop)) == 2, f"{label}: {len(trials(loop))} searches before cal_fail, not 2")
        record("cycles", {f"{label} at {fref / 1e6:.0f} MHz": {"cal_fail": loop.edges[-1].cycle - loop.reset_cycle}})
    await loop.run(64 * DIVIDE)
    edges = loop.edges
    for name in ("sel_corr", "out_en", "pwcl_en", "arm", "ready"):
        misses.check(not any(getattr(edge, name) for edge in edges), f"{label}: {name} rose")
    misses.check(not any(edge.status & (READY | LOCKED) for edge in edges), f"{label}: status showed lock or ready")
    misses.check(all(edge.status & CAL_FAIL and edge.preset for edge in edges[failed:]),
                 f"{label}: cal_fail or preset did not hold")
    check_preset_after_out_en(loop, misses)
    misses.done()


@cocotb.test()
async def calibration_too_slow(dut):
    """A reference slower than band 7 at the bottom of the vctrl range."""
    await calibration_fails(dut, lambda params: 1.3 * params.line(7, params.line_vctrl[0]), "reference too slow")


@cocotb.test()
async def calibration_too_fast(dut):
    """A reference faster than band 0 at the top of the vctrl range."""
    await calibration_fails(dut, lambda params: 0.8 * params.line(0, params.line_vctrl[-1]), "reference too fast")


# slow acquisition and a miss at the hand-off

def straight_corner(fref, gain, error):
    """typ's parameters with straight line and pump curves, so the loop gain is exactly gain and
    band 3, which the search keeps, starts error early at vpreset."""
    record = copy.deepcopy(model.load_corner("typ").record)
    period = 1 / fref
    slope = 1e-9
    record["line"]["delay"] = [[period - error + (band - 3) * 400e-12 + slope * (record["vpreset"] - vctrl)
                                for vctrl in record["line"]["vctrl"]] for band in range(8)]
    current = gain * record["pump"]["cap"] / slope
    for side in ("up", "down"):
        record["pump"][side] = [[current] * len(record["pump"]["vctrl"]) for _ in range(8)]
    return model.Params(record, "typ with straight curves")


async def slow_acquisition(dut, misses, clean_under_preset):
    fref, gain, error = 600e6, 0.02, 400e-12
    label = "gain 0.02 from 400 ps" + (", flag low under preset" if clean_under_preset else "")
    params = straight_corner(fref, gain, error)
    start_error = params.feedback_delay(3, params.vpreset, params.vmid) - 1 / fref
    misses.check(expected_band(params, fref) == 3, f"{label}: the search would not keep band 3")
    misses.check(abs(start_error + error) < 1e-13, f"{label}: error at vpreset {start_error * 1e12:.1f} ps")
    misses.check(abs(params.loop_gain(3, 0.6) - gain) < 1e-6, f"{label}: loop gain {params.loop_gain(3, 0.6):.4f}")

    loop = ClosedLoop(dut, "typ", fref, params=params, clean_under_preset=clean_under_preset)
    await loop.reset()
    found = await lock_and_hold(loop, misses, label)
    check_preset_after_out_en(loop, misses)
    check_clears(loop, misses, label)
    misses.check(len(trials(loop)) == 1, f"{label}: {len(trials(loop))} searches, not 1")
    if found:
        lock = found[0]
        release = check_lock(loop, misses, lock, label)
        taken = [index for index in range(release + 2, lock) if loop.edges[index].flags["lock_miss"]]
        misses.check(len(taken) >= 3, f"{label}: {len(taken)} samples with a miss after release, the case needs 3 or more")
        misses.check(seen(loop, lock - CLEAN_SAMPLES), f"{label}: sel_corr rose later than two clean samples")
    record("cycles", {f"{label}, 600 MHz (band {loop.edges[-1].band})": cycles_of(loop, found, loop.reset_cycle)})


@cocotb.test()
async def acquisition_slow_gain(dut):
    """Loop gain 0.02 from 400 ps early at 600 MHz, so the detector misses for several clk_div cycles
    after release. The second run holds lock_miss low under preset, so the samples from before the
    release look clean and only the logic's discard keeps them out of the count."""
    misses = Misses(dut)
    await slow_acquisition(dut, misses, clean_under_preset=False)
    await slow_acquisition(dut, misses, clean_under_preset=True)
    misses.done()


@cocotb.test()
async def miss_after_handoff(dut):
    """A miss in the first sample taken after sel_corr rose keeps the output shut one edge longer."""
    misses = Misses(dut)
    label = "miss after hand-off"
    loop = ClosedLoop(dut, "typ", 450e6)
    await loop.reset()
    await loop.run(4 * LOCK_LIMIT, until=lambda edge: edge.sel_corr)
    lock = len(loop.edges) - 1
    if not misses.check(loop.edges[lock].sel_corr, f"{label}: sel_corr never rose"):
        misses.done()

    loop.force["lock_miss"] = True
    await loop.run(DIVIDE)
    del loop.force["lock_miss"]
    await loop.run(4 * LOCK_LIMIT, until=lambda edge: edge.ready)
    await loop.run(64 * DIVIDE)
    edges = loop.edges
    misses.check(edges[lock + 1].flags["lock_miss"], f"{label}: no miss in the sample at edge {lock + 1}")
    enable = loop.first_rise("out_en", lock)
    if misses.check(enable is not None, f"{label}: out_en never rose"):
        misses.check(enable == lock + HANDOFF_EDGES + 1,
                     f"{label}: out_en rose {enable - lock} edges after sel_corr, not {HANDOFF_EDGES + 1}")
        misses.check(not seen(loop, enable), f"{label}: out_en rose on a sample with a miss")
        misses.check(loop.first_rise("arm", lock) == enable, f"{label}: arm did not rise with out_en")
        misses.check(loop.first_rise("pwcl_en", lock) == enable + 1,
                     f"{label}: pwcl_en did not rise an edge after out_en")
    misses.check(all(edge.sel_corr and not edge.preset for edge in edges[lock:]), f"{label}: the hand-off was dropped")
    misses.check(edges[-1].ready and edges[-1].out_en, f"{label}: ready or out_en low at the end")
    check_preset_after_out_en(loop, misses)
    check_clears(loop, misses, label)
    record("cycles", {f"{label}, typ 450 MHz": cycles_of(loop, (lock, enable, loop.first_rise("ready", lock)),
                                                         loop.reset_cycle)})
    misses.done()


# loss of lock and reset in operation

@cocotb.test()
async def loss_of_lock(dut):
    misses = Misses(dut)
    loop = ClosedLoop(dut, "typ", 450e6)
    await loop.reset()
    await lock_and_hold(loop, misses, "first lock")

    forced = len(loop.edges)
    loop.force["lock_miss"] = True
    await loop.run(16 * DIVIDE, until=lambda edge: edge.preset)
    del loop.force["lock_miss"]
    drop = loop.first_rise("preset", forced)
    dropped = loop.falls("out_en", forced)
    if misses.check(drop is not None and dropped, "out_en or preset did not move after lock_miss rose"):
        misses.check(dropped[0] - forced <= LOSS_SAMPLES + SYNC_EDGES,
                     f"out_en fell {dropped[0] - forced} edges after lock_miss, over {LOSS_SAMPLES + SYNC_EDGES}")
        misses.check(dropped[0] - forced >= LOSS_SAMPLES, f"out_en fell after only {dropped[0] - forced} low samples")
        misses.check(not loop.edges[dropped[0]].ready, "ready stayed high after out_en fell")
        misses.check(drop > dropped[0], "preset rose before out_en fell")
    restart = len(loop.edges)
    found = await lock_and_hold(loop, misses, "re-acquisition")
    check_preset_after_out_en(loop, misses)
    misses.check(bool(trials(loop, forced)), "no band search after loss of lock")
    record("cycles", {"re-acquisition after loss of lock, typ 450 MHz": cycles_of(loop, found, loop.edges[restart - 1].cycle)})
    misses.done()


@cocotb.test()
async def reset_in_operation(dut):
    misses = Misses(dut)
    loop = ClosedLoop(dut, "typ", 600e6)
    await loop.reset()
    await lock_and_hold(loop, misses, "first lock")
    await loop.run(3)

    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    values = loop.outputs()
    misses.check(values.pop("preset") == 1, "preset not set by rst_n")
    misses.check(not any(values.values()), f"outputs not cleared by rst_n: {values}")
    misses.check(await loop.read(STATUS) == 0, "status not cleared by rst_n")
    start = len(loop.edges)
    await loop.reset(cycles=3 * DIVIDE)
    found = await lock_and_hold(loop, misses, "after reset")
    check_preset_after_out_en(loop, misses, resets=(start,))
    cycles = cycles_of(loop, found, loop.reset_cycle)
    misses.check(cycles.get("enable", LOCK_LIMIT + 1) <= LOCK_LIMIT,
                 f"output enabled {cycles.get('enable')} reference cycles after reset, over {LOCK_LIMIT}")
    misses.check(bool(trials(loop, start)), "no band search after reset")
    record("cycles", {"cold start after reset in operation, typ 600 MHz": cycles})
    misses.done()


# reference stops and returns at another frequency

async def stop_and_return(dut, first_mhz, second_mhz):
    misses = Misses(dut)
    loop = ClosedLoop(dut, "typ", first_mhz * 1e6)
    await loop.reset()
    await lock_and_hold(loop, misses, f"lock at {first_mhz} MHz")
    band_before = loop.edges[-1].band

    stopped = len(loop.edges)
    loop.core.set_reference(None)
    await loop.run(4 * loop.params.timeout_periods + 4 * DIVIDE)
    misses.check(len(loop.edges) == stopped, "clk_div ran while the reference was stopped")
    misses.check(loop.core.missing, "the model set no missing flag")

    returned = len(loop.edges)
    return_cycle = loop.cycle
    loop.core.set_reference(second_mhz * 1e6)
    found = await lock_and_hold(loop, misses, f"return at {second_mhz} MHz")
    check_preset_after_out_en(loop, misses)
    edges = loop.edges
    dropped = loop.falls("out_en", returned)
    if misses.check(bool(dropped), "out_en did not fall after the return"):
        misses.check(dropped[0] - returned <= SYNC_EDGES + 1, f"out_en fell {dropped[0] - returned} edges after the return")
        misses.check(not edges[dropped[0]].ready and not edges[dropped[0]].status & READY,
                     "ready did not fall with out_en")
    misses.check(bool(trials(loop, returned)), "no band search after the return")
    pulses = loop.rises("missing_clr", returned)
    if misses.check(len(pulses) == 1, f"{len(pulses)} missing_clr pulses after the return, not 1") and found and found[1]:
        lock, enable = found[0], found[1]
        misses.check(not any(seen(loop, pulses[0] - count) for count in range(CLEAN_SAMPLES)),
                     "missing_clr came before two clean lock_miss samples")
        misses.check(lock <= pulses[0] < enable, "missing_clr not between lock and out_en")
        misses.check(not edges[enable - SYNC_EDGES].flags["missing"], "out_en rose on a sample with missing set")
    want = expected_band(loop.params, second_mhz * 1e6)
    misses.check(edges[-1].band == want, f"band {edges[-1].band} after the return, the search should pick {want}")
    record("cycles", {f"return at {second_mhz} MHz after {first_mhz} MHz (band {band_before} to {edges[-1].band})":
                      cycles_of(loop, found, return_cycle)})
    misses.done()


@cocotb.test()
async def stop_600_return_300(dut):
    await stop_and_return(dut, 600, 300)


@cocotb.test()
async def stop_300_return_600(dut):
    await stop_and_return(dut, 300, 600)


# register access

@cocotb.test()
async def manual_band(dut):
    misses = Misses(dut)
    loop = ClosedLoop(dut, "typ", 450e6)
    band = expected_band(loop.params, loop.fref)
    await loop.reset()
    loop.write(CONTROL, band << 1 | 1)
    found = await lock_and_hold(loop, misses, "manual band", search=False)
    misses.check(await loop.read(CONTROL) == band << 1 | 1, "control register did not read back")
    searches = sum(1 for edge in loop.edges[1:] if edge.preset and not edge.cp_en)
    misses.check(searches == 2, f"{searches} clk_div edges of preset with cp_en low, not the 2 of the flush alone")
    misses.check(all(edge.band == band for edge in loop.edges[3:]), f"band left the manual band {band}")
    misses.check(status_band(loop.edges[-1].status) == band, "status shows another band")
    record("cycles", {f"manual band {band}, typ 450 MHz": cycles_of(loop, found, loop.reset_cycle)})
    misses.done()


async def self_test(loop, force=None):
    loop.force.update(force or {})
    loop.write(CONTROL, SELF_TEST_START)
    await loop.run(DIVIDE)
    busy = await loop.read(SELF_TEST)
    await loop.run((SELF_TEST_EDGES + 2) * DIVIDE)
    result = await loop.read(SELF_TEST)
    for name in force or {}:
        del loop.force[name]
    await loop.run((SYNC_EDGES + 1) * DIVIDE)
    return busy, result


@cocotb.test()
async def status_and_self_test(dut):
    misses = Misses(dut)
    loop = ClosedLoop(dut, "typ", 450e6)
    await loop.reset()
    await lock_and_hold(loop, misses, "lock")

    status = await loop.read(STATUS)
    misses.check(status & (READY | LOCKED) == READY | LOCKED, f"status {status:#04x} lacks ready and lock")
    misses.check(not status & (CAL_FAIL | MISSING | RETRY), f"status {status:#04x} shows a fault")
    misses.check(status_band(status) == loop.edges[-1].band, "status band differs from the band output")
    misses.check(await loop.read(CONTROL) == 0, "control register not zero after reset")

    busy, result = await self_test(loop)
    misses.check(busy & 0x40, "self-test not busy after its start")
    misses.check(result == 0x80, f"self-test in lock read {result:#04x}, not done and clear")
    for flag, bit in (("duty_flag", 0x01), ("phase_flag", 0x02)):
        busy, result = await self_test(loop, {flag: True})
        misses.check(result == 0x80 | bit, f"self-test with {flag} high read {result:#04x}, not {0x80 | bit:#04x}")
    misses.check(loop.edges[-1].ready, "ready fell while the monitors' flags were tested")

    tested = len(loop.edges)
    busy, result = await self_test(loop, {"missing": True})
    # the output closes on missing, so the duty and phase flags may rise as well
    misses.check(result & 0xc4 == 0x84, f"self-test with missing high read {result:#04x}, not done with missing")
    misses.check(bool(loop.falls("out_en", tested)), "out_en did not fall with missing high")
    misses.done()
