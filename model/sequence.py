"""The logic's start-up sequence in Python, closed around Core for the cold-start figures."""

from .core import FLAGS, Core

DIVIDE = 8
ACQUIRE_CYCLES = 48
STALE_SAMPLES = 3


class StartUp:
    """The sequencer of the logic (rtl/dll_logic.sv) without its registers, one step a clk_div edge.

    The flags pass two flip-flops, so a decision at one edge sees the flags of two edges
    before. The controls are registered from the next state, as in the RTL: after reset
    the line is flushed for 2 cycles, each band bit from the MSB gets a trial (one cycle of
    preset with cp_en low, release, decide on the third edge after release and keep the
    bit when early is high), and a result of band 0 gets one more trial of band 0 itself.
    Acquisition presets 2 cycles with cp_en high and releases; early must be high on the
    third edge after release, and 48 cycles without lock fail the attempt.

    miss_clr clears lock_miss after every sample, so each sample covers one clk_div cycle.
    The samples seen on the first three edges after a release or a hand-off are not
    counted. From the fourth edge after release, 2 clean samples in a row start the
    hand-off (sel_corr). From the third edge after it, the first clean sample with the
    missing flag low opens the output, and the state is "run" (out_en, pwcl_en and arm
    high). In hand-off from the fourth edge, and in run, 4 samples with a miss in a row
    or the missing flag drop the output and start again from the flush. "ready" follows
    8 samples of duty_flag low in run. A failed attempt is repeated once, and a second
    failure in a row ends in "cal_fail".
    """

    def __init__(self):
        self.sync = [dict.fromkeys(FLAGS, False), dict.fromkeys(FLAGS, False)]
        self.state = "start"
        self.count = 0
        self.band = 0
        self.index = 2
        self.zero_check = False
        self.retry = False
        self.lock_count = 0
        self.loss_count = 0
        self.quiet_count = 0
        self.ready = False
        self.clearing = False
        # reset holds preset high, as rst_n does in the RTL
        self.controls = {"band": 0, "preset": True, "cp_en": False, "sel_corr": False, "out_en": False,
                         "pwcl_en": False, "arm": False, "missing_clr": False, "miss_clr": False}

    @property
    def cal_fail(self):
        return self.state == "cal_fail"

    def step(self, flags):
        """One clk_div edge with the core's present flags; returns the controls from this edge on."""
        seen = self.sync[1]
        self.sync = [dict(flags), self.sync[0]]
        state, count = self.state, self.count
        fresh, miss = count >= STALE_SAMPLES, seen["lock_miss"]
        lock_next = self.lock_count + 1 if state == "acquire" and fresh and not miss else 0
        loss_next = self.loss_count + 1 if ((state == "handoff" and fresh) or state == "run") and miss else 0
        quiet_next = min(self.quiet_count + 1, 8) if state == "run" and not seen["duty_flag"] else 0

        state_next, count_next, band_next, failed = state, count + 1, self.band, False
        if state == "start":
            state_next, count_next, band_next = "flush", 0, 0
        elif state == "flush":
            if count == 1:
                state_next, count_next, band_next = "trial_preset", 0, 0b100
                self.index, self.zero_check = 2, False
        elif state == "trial_preset":
            state_next, count_next = "trial_wait", 0
        elif state == "trial_wait":
            if count == 2:
                count_next = 0
                if self.zero_check:
                    if seen["early"]:
                        state_next = "acquire_preset"
                    else:
                        failed = True
                else:
                    trial = self.band if seen["early"] else self.band & ~(1 << self.index)
                    band_next = trial
                    if self.index != 0:
                        self.index -= 1
                        band_next = trial | (1 << self.index)
                        state_next = "trial_preset"
                    elif trial == 0:
                        self.zero_check = True
                        state_next = "trial_preset"
                    else:
                        state_next = "acquire_preset"
        elif state == "acquire_preset":
            if count == 1:
                state_next, count_next = "acquire", 0
        elif state == "acquire":
            if lock_next == 2:
                state_next, count_next = "handoff", 0
                self.retry = False
            elif (count == 2 and not seen["early"]) or count == ACQUIRE_CYCLES - 1:
                failed = True
        elif state == "handoff":
            if loss_next == 4:
                state_next = "drop"
            elif count >= STALE_SAMPLES - 1 and not miss:
                count_next = 0
                state_next = "drop" if seen["missing"] else "run"
        elif state == "run":
            count_next = 0
            if loss_next == 4 or seen["missing"]:
                state_next = "drop"
        elif state == "drop":
            state_next, count_next, band_next = "flush", 0, 0
        elif state == "cal_fail":
            count_next = 0
        else:
            raise RuntimeError(f"unknown state {state}")

        if failed:
            count_next, band_next = 0, 0
            if self.retry:
                state_next = "cal_fail"
            else:
                self.retry = True
                state_next = "flush"

        clear = state == "acquire" and state_next == "handoff" and seen["missing"]
        self.state, self.count, self.band = state_next, count_next, band_next
        self.lock_count, self.loss_count, self.quiet_count = lock_next, loss_next, quiet_next
        self.ready = state_next == "run" and (self.ready or quiet_next == 8)
        self.controls = {
            "band": band_next,
            "preset": state_next in ("flush", "trial_preset", "acquire_preset", "cal_fail"),
            "cp_en": state_next in ("acquire_preset", "acquire", "handoff", "run", "drop"),
            "sel_corr": state_next in ("handoff", "run", "drop"),
            "out_en": state_next == "run",
            "pwcl_en": state == "run" and state_next == "run",
            "arm": state_next == "run",
            "missing_clr": clear,
            "miss_clr": self.clearing,
        }
        # the RTL's clear enable is set on the first falling edge after reset
        self.clearing = True
        return self.controls


def run(core, logic, cycles, until=None):
    """Step core and logic together for a number of reference cycles.

    clk_div has an edge every DIVIDE reference edges and stops while missing_live is high.
    The core gets miss_clr in the first reference cycle after each edge only. until(logic,
    core) is asked after every clk_div edge and ends the run when true. The number of
    reference cycles run and the last flags are returned.
    """
    flags = dict.fromkeys(FLAGS, False)
    controls = logic.controls
    edges = 0
    for cycle in range(1, cycles + 1):
        flags = core.cycle(controls)
        controls = dict(logic.controls, miss_clr=False)
        if core.period is not None and not flags["missing_live"]:
            edges += 1
            if edges % DIVIDE == 0:
                controls = logic.step(flags)
                if until and until(logic, core):
                    return cycle, flags
    return cycles, flags


def lock_cycles(params, fref, duty_in=0.3, limit=2000):
    """Reference cycles from reset to the state "run" (hand-off done, output enabled),
    or None when the sequence ends in cal_fail or has not locked within limit cycles."""
    core = Core(params, fref, duty_in)
    logic = StartUp()
    cycles, _ = run(core, logic, limit, lambda logic, core: logic.state in ("run", "cal_fail"))
    return cycles if logic.state == "run" else None


def ready_cycles(params, fref, duty_in=0.3, limit=2000):
    """Reference cycles from reset to ready (8 samples of duty_flag low in the state "run"),
    or None when the sequence ends in cal_fail or ready has not risen within limit cycles."""
    core = Core(params, fref, duty_in)
    logic = StartUp()
    cycles, _ = run(core, logic, limit, lambda logic, core: logic.ready or logic.cal_fail)
    return cycles if logic.ready else None
