"""The VDDA-step sensitivity and the corner's bank code of bench vstep."""
import math

import pytest

from benches.vstep import corner_code, sensitivity
from improx.fit import RecordError

GAIN = 0.2e-3 / 1e-15          # 0.2 mV/fF in V/F


def test_sensitivity_known_answer():
    # held output 3 mV lower for a +2 mV step at 0.2 mV/fF: -15 fF, -7.5 fF/mV
    s = sensitivity(0.600, 0.597, GAIN, 2e-3)
    assert s * 1e12 == pytest.approx(-7.5, rel=1e-9)
    # a doubled gain halves it; a step of the other sign turns it over
    assert sensitivity(0.600, 0.597, 2 * GAIN, 2e-3) * 1e12 == pytest.approx(-3.75, rel=1e-9)
    assert sensitivity(0.600, 0.597, GAIN, -2e-3) * 1e12 == pytest.approx(7.5, rel=1e-9)


def test_sensitivity_keeps_order_and_sign():
    up = sensitivity(0.600, 0.603, GAIN, 2e-3)
    down = sensitivity(0.603, 0.600, GAIN, 2e-3)
    assert up > 0 > down
    assert up == pytest.approx(-down)


@pytest.mark.parametrize("args", [
    (0.6, 0.597, 0.0, 2e-3),          # no gain
    (0.6, 0.597, -GAIN, 2e-3),        # a sign-flipped gain
    (0.6, 0.597, GAIN, 0.0),          # no step
    (0.6, math.nan, GAIN, 2e-3),      # a held sample that is not a number
    (0.6, 0.597, math.inf, 2e-3),
])
def test_sensitivity_refuses(args):
    with pytest.raises(RecordError):
        sensitivity(*args)


def header(cap):
    return "\n".join([
        "* tt",
        ".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".lib /kit/libs.tech/ngspice/models/cornerCAP.lib {cap}",
        ".temp 27", ".param vdd=1.2"])


def test_corner_code_known_answers():
    # C_bal = k (13.6 pF + n 0.1 pF) = 20 pF: n = 64, 45.8 -> 46, 86.2 -> 86
    assert corner_code(header("cap_typ")) == 64
    assert corner_code(header("cap_wcs")) == 46
    assert corner_code(header("cap_bcs")) == 86
    assert corner_code(header("cap_typ"), cx=17e-12) == 34


@pytest.mark.parametrize("text", [
    "",                                            # no header
    header("cap_typ").replace("cornerCAP", "cornerRES"),   # no MIM corner named
    header("cap_typ") + "\n" + header("cap_wcs"),  # two MIM corners
    header("cap_hot"),                             # a corner with no scale
])
def test_corner_code_refuses(text):
    with pytest.raises(RecordError):
        corner_code(text)


def test_corner_code_refuses_code_outside_bank():
    with pytest.raises(RecordError):
        corner_code(header("cap_typ"), cx=40e-12)
