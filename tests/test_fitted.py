import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fitted  # noqa: E402
from test_model import params  # noqa: E402

PS = 1e-12


def test_invert_known_answer():
    slews = np.array([1e9, 2e9, 4e9])
    delays = 0.5 / slews
    assert fitted.invert(delays, slews, [0.25e-9], "line") == pytest.approx([2e9])
    # either order of the calibration points
    assert fitted.invert(delays[::-1], slews[::-1], [0.2e-9], "line") == pytest.approx([2.5e9], rel=1e-6)


def test_invert_outside_or_not_monotonic():
    slews = np.array([1e9, 2e9, 4e9])
    with pytest.raises(fitted.FitError, match="outside"):
        fitted.invert(0.5 / slews, slews, [0.6e-9], "line")
    with pytest.raises(fitted.FitError, match="monotonic"):
        fitted.invert([0.5e-9, 0.5e-9, 0.1e-9], slews, [0.2e-9], "line")


def test_rising_delay():
    time = np.linspace(0, 10e-9, 10001)
    start = np.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    end = np.where((time > 1.4e-9) & (time < 3.4e-9), 1.2, 0.0)
    assert fitted.rising_delay(time, start, end, 0.6, 0.5e-9) == pytest.approx(0.4e-9, abs=2 * PS)
    # swapped, the end has no rise after the start's
    with pytest.raises(fitted.FitError):
        fitted.rising_delay(time, end, start, 0.6, 0.5e-9)
    with pytest.raises(fitted.FitError):
        fitted.rising_delay(time, start, np.zeros_like(time), 0.6, 0.5e-9)


def test_stage_delays_from_the_feedback_delay():
    model = params()
    stages = fitted.stage_delays(model, 3, [0.6])
    expected = (model.line(3, 0.6) - model.g - model.p - model.trim(model.vmid)) / 8
    assert stages == pytest.approx([expected])
    model.g = 10e-9
    with pytest.raises(fitted.FitError):
        fitted.stage_delays(model, 3, [0.6])


def test_core_with_models():
    core = "xline line_g t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss vcdl\nxdiv rxo clk_div vdd vss div8\n"
    text = fitted.core_with_models(core)
    assert "vss vcdl_model\n" in text and "vss div8_model\n" in text
    with pytest.raises(fitted.FitError):
        fitted.core_with_models(core.replace("xdiv", "xdivider"))


def measured_line(folder, model, band, vctrl, vc1):
    """Delays of the fitted line alone in ngspice: input to t8, t8 to tc, with 50 ps input edges."""
    line = fitted.fit(model, band, folder)
    (folder / "line.sp").write_text(fitted.line_model(line, 1.2, 100e-15, 20e-15, 10e-15))
    deck = f"""fitted line alone
.include line.sp
vctrl vctrl 0 {vctrl}
vc1 vc1 0 {vc1}
vin in 0 pulse(0 1.2 0.2n 50p 50p 1.5n 4n)
x1 in t4 t8 tc tr vctrl vc1 0 0 0 vdd 0 vcdl_model
.control
tran 2p 9n
meas tran line trig v(in) val=0.6 rise=2 targ v(t8) val=0.6 rise=2
meas tran trim trig v(t8) val=0.6 rise=2 targ v(tc) val=0.6 rise=2
.endc
.end
"""
    (folder / "check.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True).stdout
    values = dict(line.split("=")[:2] for line in out.splitlines() if line.startswith(("line ", "trim ")))
    return {name.strip(): float(value.split()[0]) for name, value in values.items()}


def test_fitted_line_known_answer(tmp_path):
    model = params()
    measured = measured_line(tmp_path, model, 3, 0.6, 0.475)
    stages = fitted.stage_delays(model, 3, [0.6])[0]
    assert measured["line"] == pytest.approx(8 * stages, abs=5 * PS)
    assert measured["trim"] == pytest.approx(model.trim(0.475), abs=3 * PS)
