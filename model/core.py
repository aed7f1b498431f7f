"""The analog core, sampled once a reference cycle."""

CONTROLS = ("band", "preset", "cp_en", "sel_corr", "out_en", "pwcl_en", "arm", "missing_clr", "miss_clr")
FLAGS = ("early", "lock_miss", "missing", "missing_live", "duty_flag", "phase_flag")

MONITOR_CYCLES = 8
MONITOR_LOW, MONITOR_HIGH = 0.46, 0.54


class Core:
    """The analog core between the logic's outputs and its flags, one reference cycle a call.

    Each call to cycle() is one rising reference edge (or one period of silence once the
    reference has stopped). The feedback edge compared at a reference edge was launched
    one edge earlier, so the detector sees

        error = g + 8d(band, vctrl) + d_t(vc1) + p (+ handoff_step once sel_corr is high) - T

    and the pump then moves vctrl by Icp(band) * error / C, up for a late feedback edge.
    The duty pump moves vc1 by (source * (1 - duty) - sink * duty) * T / C1, where duty is
    clk_out's, and clk_corr's high time in any state is

        T - D_replica / 2 - handoff_step + (duty_point - d_t(vc1)) / 2 + output_skew.

    controls is a mapping with every name of CONTROLS (band 0 to 7, the rest true or false);
    a missing name raises KeyError, except miss_clr, which a caller that holds the loop in
    lock can leave out. The returned flags are the names of FLAGS, as bool: early (the first
    feedback edge after release came before its reference edge), lock_miss (sticky, set by
    an error outside lock_window * T or by the lone feedback edge when the reference stops,
    held set while preset is high, cleared by miss_clr), missing (sticky, set while arm is
    high, cleared by missing_clr), missing_live (no reference edge for timeout_periods
    periods), duty_flag (clk_out's averaged duty outside the monitor's window) and
    phase_flag (the last error outside the lock window).

    Both clears act at the start of the cycle, before its comparison. The logic's miss_clr
    is clk_div's high phase, which lockdet takes once on its rising edge, so a caller that
    steps the logic asserts it in the first reference cycle after each clk_div edge only.

    Clamps act within the cycle in which they are asserted: cp_en low holds vctrl at
    vsearch, preset with cp_en high holds it at vpreset, and pwcl_en low holds vc1 at vmid.
    The line opens on the first reference edge after release and the detector on the
    second, as start_ctl does, so the first comparison comes one cycle after release.
    Only rising reference edges reach the line and the detector, so duty_in sets nothing
    in this model, and it is kept so that a bench can state its input.
    """

    def __init__(self, params, fref, duty_in=0.3):
        self.params = params
        self.duty_in = float(duty_in)
        if not 0 < self.duty_in < 1:
            raise ValueError(f"input duty {duty_in} is outside 0 to 1")
        self.period = None
        self.last_period = None
        self.set_reference(fref)
        self.vctrl = params.vpreset
        self.vc1 = params.vmid
        self.released = 0
        self.launched = False
        self.early = False
        self.lock_miss = True
        self.missing = False
        self.missing_live = False
        self.idle = 0
        self.error = 0.0
        self.compared = False
        self.duty = 0.0
        self.monitor = 0.0
        self.cycles = 0

    def set_reference(self, fref):
        """A frequency in Hz from the next edge on, or None to stop the reference."""
        if fref is None:
            self.period = None
            return
        fref = float(fref)
        if not fref > 0:
            raise ValueError(f"reference frequency {fref} must be positive")
        self.period = 1.0 / fref
        self.last_period = self.period

    @property
    def fref(self):
        return None if self.period is None else 1.0 / self.period

    def feedback_delay(self, band, sel_corr):
        delay = self.params.feedback_delay(band, self.vctrl, self.vc1)
        return delay + (self.params.handoff_step if sel_corr else 0.0)

    def high_time(self, band):
        params = self.params
        replica = params.feedback_delay(band, self.vctrl, self.vc1)
        return (self.last_period - replica / 2 - params.handoff_step
                + (params.duty_point - params.trim(self.vc1)) / 2 + params.output_skew)

    def cycle(self, controls):
        band = int(controls["band"])
        if not 0 <= band <= 7:
            raise ValueError(f"band {band} is outside 0 to 7")
        preset, cp_en, sel_corr, out_en, pwcl_en, arm, clear = (bool(controls[name]) for name in CONTROLS[1:-1])
        params = self.params
        self.cycles += 1
        if clear:
            self.missing = False
        if controls.get("miss_clr", False):
            self.lock_miss = False

        # reference stopped
        if self.period is None:
            self.idle += 1
            if self.idle >= params.timeout_periods:
                self.missing_live = True
                self.missing = self.missing or arm
            self.launched = False
            self.lock_miss = True
            self.compared = False
            self.duty = 0.0
            return self._flags(out_en)
        if self.missing_live:
            # pfd and htd come out of reset on this edge, which the line takes
            self.missing_live = False
            self.idle = 0
            self.compared = False
            self.launched = not preset
            self.duty = 0.0
            self.last_period = self.period
            return self._flags(out_en)
        self.idle = 0
        self.last_period = self.period

        # clamps
        if not cp_en:
            self.vctrl = params.vsearch
        elif preset:
            self.vctrl = params.vpreset
        if not pwcl_en:
            self.vc1 = params.vmid

        if preset:
            self.released = 0
            self.launched = False
            self.early = False
            self.lock_miss = True
            self.compared = False
            self.error = 0.0
            self.duty = 0.0
            return self._flags(out_en)

        # detector and lock detector
        self.released += 1
        self.compared = self.launched and self.released >= 2
        if self.compared:
            self.error = min(max(self.feedback_delay(band, sel_corr) - self.period, -self.period), self.period)
            if self.released == 2:
                self.early = self.error < 0
            if abs(self.error) >= params.lock_window * self.period:
                self.lock_miss = True
        self.launched = True

        # output and duty pump
        gated = not out_en or self.missing
        high = 0.0 if gated else self.high_time(band)
        self.duty = min(max(high / self.period, 0.0), 1.0)
        if pwcl_en:
            source, sink = params.duty_pump(1.0 / self.period, self.vc1)
            charge = (source * (1 - self.duty) - sink * self.duty) * self.period
            # the pump's cascodes leave compliance at the window's ends, so vc1 stops there
            low, high = params.window
            self.vc1 = min(max(self.vc1 + charge / params.dpump_cap, low), high)

        # main pump
        if cp_en and self.compared:
            current = params.icp(band, self.vctrl, self.error > 0)
            self.vctrl = min(max(self.vctrl + current * self.error / params.cap, 0.0), params.vdd)
        return self._flags(out_en)

    def _flags(self, out_en):
        self.monitor += (self.duty - self.monitor) / MONITOR_CYCLES
        in_window = self.compared and abs(self.error) <= self.params.lock_window * self.last_period
        return {
            "early": self.early,
            "lock_miss": self.lock_miss,
            "missing": self.missing,
            "missing_live": self.missing_live,
            "duty_flag": not MONITOR_LOW <= self.monitor <= MONITOR_HIGH,
            "phase_flag": self.compared and not in_window,
        }
